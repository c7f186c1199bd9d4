# Operating point of the switching pair

The first cut's drains peaked at 2.21 times VDDC and sat within 50 mV of ground for 28% of the period at tt, code 8, VTUNE 0.55 V, where a class-D tank holds each drain at ground for half a period and rings it to about pi times VDDC. Three attempts were made to harden the switching before the core was drawn. None reached the aim of 2.7 times VDDC at tt with a better phase-noise estimate, so the pair keeps its size. A lower gate bias held the estimate and the figure of merit, but it broke the divider at the slow corner, so the first cut's bias stays.

## 1. Method

Each point was run as scratch decks of the analog top (core, coil, buffers, TSPC loads) at code 8 and VTUNE 0.55 V, started near steady state and measured over the last 10 ns of a 60 ns transient. The scratch decks were generated from the committed subcircuits with the sizes below changed, and were not kept. The first estimate of phase noise at 2.5 MHz was built from three parts, with the assumptions stated.

- The tank's differential admittance from .ac with IBIAS cut off at the bench source gives its resonance and its loss (Rp near 1670 ohm, Q near 10 at every corner, coil, array, varactors, MIM series resistance, gate resistors and buffers included).
- The amplitude and the waveforms come from the transient.
- The pair's drain-current noise comes from .noise of one switch at 24 operating points over the period (gate, drain and source voltages taken from the transient). Each is weighted by the impulse sensitivity of the running oscillator, which was measured by injecting 4 fC into one tank node at 12 phases of a second transient and reading the shift of the zero crossings. The weighting matters, because a switch that clamps its drain to ground injects almost nothing into the phase while its channel noise is largest.

The pair noise and the tank noise then give an effective noise factor F, and the estimate is Leeson's formula with that F, the tank's Q and Rp and the transient's amplitude. The footer, the bias and the buffers were counted only through the tank's loss. ngspice has no periodic noise analysis, so this is an estimate from .noise at frozen operating points, not a periodic one. The model will refine it at every code and corner.

## 2. Results

The figures at code 8 are given below. The peak is the larger drain's over VDDC, the ground share is the part of the period within 50 mV of ground, and the amplitude is differential. The estimate at 2.5 MHz and the figure of merit (on core power) are the first estimates of section 1.

| Point | Corner | Peak / VDDC | Ground share | Amplitude (V) | Core power (mW) | F (dB) | Estimate (dBc/Hz) | FOM (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|
| First cut, replica 10 um | tt | 2.21 | 0.28 | 0.618 | 0.214 | 6.4 | -121.0 | 187.4 |
| First cut | slow | 2.21 | 0.29 | 0.574 | 0.190 | 6.5 | -121.4 | 188.1 |
| First cut | fast | 2.21 | 0.26 | 0.663 | 0.239 | 6.4 | -120.5 | 186.6 |
| 1. Gate bias raised, replica 3 um | tt | 2.47 | 0.31 | 0.691 | 0.308 | 7.8 | -120.6 | 185.5 |
| 1. | slow | 2.47 | 0.33 | 0.643 | 0.271 | 8.0 | -121.0 | 186.3 |
| 2. Pair 200 um, Cc 2 pF, replica 8 um | tt | 2.43 | 0.33 | 0.679 | 0.295 | 9.0 | -118.6 | 183.7 |
| 2. | slow | 2.42 | 0.34 | 0.631 | 0.262 | 9.4 | -118.4 | 184.0 |
| 3. Gate bias lowered, replica 15 um | tt | 2.15 | 0.26 | 0.600 | 0.193 | 6.0 | -121.2 | 188.0 |
| 3. | slow | 2.15 | 0.28 | 0.558 | 0.172 | 6.2 | -121.5 | 188.7 |
| 3. | fast | 2.15 | 0.25 | 0.643 | 0.214 | 6.0 | -120.6 | 187.2 |

Each attempt was a short sweep, and its best point is the one in the table. Attempt 1 also ran replicas of 5, 2 and 1 um at tt, which lifted the peak to 2.34, 2.57 and 2.66 times VDDC at 0.26, 0.37 and 0.65 mW, with the estimate at -120.2 dBc/Hz for 2 um. Attempt 2 also ran a 200 um pair with the coupling cap unchanged (2.20 times VDDC), a 150 um pair with a 1.5 pF coupling cap (2.44), and a 2.4 pF coupling cap on the 100 um pair with a 4 um replica (2.40, -120.8 dBc/Hz). Attempt 3 also ran a 20 um replica with a 2.4 pF coupling cap (2.13, -121.3 dBc/Hz at tt, -120.9 at fast, 188.1 dBc/Hz FOM at tt).

## 3. Cause

The tank itself supports class-D. With the pair replaced in a scratch deck by an ideal switch driven by the differential voltage, the drains peaked at 3.41 times VDDC and sat at ground for 51% of the period. An ideal switch driven from the AC-coupled gate, with a 5 ohm on-resistance and a 50 mV threshold window, reached only 2.89 times VDDC at 0.43 mW. The AC-coupled gate is the limit. It crosses threshold when the opposite drain passes VDDC minus (Vbias - Vth) / r, where r is the coupling ratio near 0.85. A gate bias low enough to turn the switch off at the right time turns it off early, and the drains cross near VDDC rather than at ground. A gate bias high enough to hold it on keeps both switches conducting through the crossover. Both switches then sit in saturation exactly where the oscillator's phase is most sensitive, so F grew faster than the amplitude in every harder point.

## 4. Choice

The point of attempt 3 with a 15 um replica had the best worst-corner estimate of the points that hold the start-up row (-120.6 dBc/Hz at fast), it was the only one that kept the typical figure of merit at 188 dBc/Hz or more, and it lowered the core power by 10%. Its start-up margin fell from 3.21 to 2.45 at slow and 85 C (`signoff sim signoff/skavco.toml startup --corner slow --at temp=-20,85`, 2.97 at -20 C), and the 20 um replica was not taken, because the same bench read 1.99 with it at slow and 85 C (with the first cut's coupling cap).

It was taken out again. With it, the function bench at the slow corner (`signoff run signoff/skavco.toml`, bench func, code 8, VTUNE 0.55 V) read a divide ratio of 0.216, because the smaller tank swing no longer drives the buffer's weak output gate through a full logic swing at 1.08 V (the same weakness stops the divider at the top of the band at slow in the tune bench). The first cut's 10 um replica therefore stays, with its estimate of -121.0 dBc/Hz at tt and -120.5 dBc/Hz at fast and a typical figure of merit of 187.4 dBc/Hz, 0.6 dB under the 188 dBc/Hz that the choice asked for. The aim of 2.7 times VDDC at tt and of an estimate 4 dB inside the -118 dBc/Hz limit at the slow corner was not reached by any attempt.

## 5. The 15 um point on the three-stage buffer and the extracted core

The buffer has since gained a third stage (see the note on the buffer's clock swing at the top of the band), and every bench now simulates the drawn core's extraction. The 15 um replica was tried again on that design, drawn as three 5 um fingers beside the pair, and the layout stayed clean in DRC and matched in LVS (`signoff run signoff/core.toml --only drc,lvs`). Each figure below comes from `signoff sim signoff/skavco.toml BENCH --corner C` on a copy of the project with the replica changed, against the same bench on the 10 um replica where one was run.

| Bench, corner | 10 um replica | 15 um replica |
|---|---|---|
| tune, slow: divide ratio over the 32 runs | 0.49999 to 0.50001 | 0.49999 to 0.50001 |
| tune, slow: duty cycle over the 32 runs | 0.462 to 0.470 | 0.439 to 0.460 |
| tune, slow: lowest and highest frequency, least overlap | 2.1743 GHz, 2.5719 GHz, 10.97 MHz | 2.1701 GHz, 2.5664 GHz, 10.49 MHz |
| func, slow: divide ratio | 0.5000 | 0.5000 |
| startup, slow: margin at 85 C and -20 C | 3.06, 3.69 | 2.34, 2.84 |
| report, tt: differential amplitude at code 8 | 0.6124 V | 0.5947 V |
| report, tt: core power | 0.2133 mW | 0.1928 mW |
| report, tt: drain peak over VDDC | 2.19 | 2.13 |
| stress, tt: pair gate-source peak | 0.776 V | 0.738 V |
| wake, slow, nominal die: t90, final amplitude | 132.3 ns, 0.549 V (seed 1) | 136.8 ns, 0.539 V |

The divider now toggles at every code and both VTUNE ends at the slow corner, which was the reason the point was dropped. With the same noise factor, the amplitude costs 0.26 dB of phase noise and the lower core power gains 0.44 dB of figure of merit, so the schematic estimates of section 2 (188.0 dBc/Hz typical) keep their direction on the extracted core. The 15 um replica is therefore taken: it is the point that section 4 chose. The drain peak stays short of the aim of 2.7 times VDDC (2.13 at tt), and the estimate at the slow corner stays short of 4 dB inside the -118 dBc/Hz limit; the model recomputes the estimate on the extracted core at every code and corner.
