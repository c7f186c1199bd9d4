# Varactor range at slow: a higher gate level

Code 15 tunes over 54.37 MHz at slow against a mean LSB of 22.77 MHz, 2.39 LSB, where the band-select calibration asks for 2.5 (tune bench in the clean-clone sign-off run). At code 0 the tune bench still reads 118 MHz/V between 0.2 and 0.3 V of VTUNE at slow and 1.2 MHz/V between 0.8 and 0.9 V, so part of the varactor's C-V step lies below the VTUNE range and the top of the range is flat.

A narrower level diode raises the varactor's gate level and moves the step up. Copies of the tune bench's deck at slow, cut to codes 0 and 15 at VTUNE 0.2 and 0.9 V and run with ngspice, read the figures below for the thick-oxide diode at 0.6 um of length.

| Diode width | Level at slow | Code 15's range | Mean LSB | Range in LSB |
|---|---|---|---|---|
| 12 um (as built) | 0.813 V | 54.37 MHz | 22.77 MHz | 2.39 |
| 3 um | 0.901 V | 56.71 MHz | 22.73 MHz | 2.50 |
| 2 um | 0.914 V | 56.96 MHz | 22.73 MHz | 2.51 |
| 1.2 um | 0.973 V | 57.84 MHz | 22.71 MHz | 2.55 |

With 1.2 um the same cut deck read 2.83 LSB at tt and 3.13 at fast, and the drawn core passed DRC and LVS. The report and model benches on that core (`signoff sim signoff/skavco.toml report model --corner tt,slow,fast --samples 0`) then read the following.

| Figure | tt | slow | fast |
|---|---|---|---|
| vdd12_pushing_mhz_per_v, 12 um | -5.57 | -1.98 | -4.18 |
| vdd12_pushing_mhz_per_v, 1.2 um | -12.06 | -59.16 | -7.90 |
| VDDC pushing, 12 um (MHz/V) | 14.8 | 23.8 | 12.6 |
| VDDC pushing, 1.2 um (MHz/V) | 77.0 | 78.6 | 64.7 |
| phase_noise, 1.2 um (dBc/Hz) | | | -118.97 |

The step now sat at mid-tune, where VTUNE's gain at code 8 rose from 130 to 181 MHz/V at tt, and the narrow diode, further into inversion, followed the mirror's VDD12-dependent current. VDD12 pushing missed the project's 10 MHz/V by six times at slow, and the phase-noise estimate at fast lost 0.4 dB of its margin. The change was not kept. The range stays at 2.39 LSB at slow and is listed as open. A wider step in C (a larger varactor) or a level with its own VDD12-independent current would be the next things to try.
