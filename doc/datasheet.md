# skavco

Class-D LC VCO hard macro for a 2.4 GHz Bluetooth Low Energy radio, IHP SG13G2

## 1. Description

skavco generates the local-oscillator clock of a duty-cycled 2.4 GHz Bluetooth Low Energy radio. A grounded-source cross-coupled NMOS pair switches each tank node to ground for half a period while the tank rings the other node up in a half sine. The pair's gates are AC-coupled through MIM capacitors and biased through rhigh resistors from a threshold-tracking replica, so the pair has gain from the low core rail. A 4-bit binary switched-capacitor array selects one of 16 bands, and an AC-coupled NMOS varactor tunes within a band. Each tank node drives an AC-coupled self-biased inverter buffer, followed by an enable NOR and two inverters, which delivers CKP and CKN at 1.2 V logic levels. A small MIM from each buffer's first-inverter output to the other buffer's input cancels the Miller charge that would otherwise make the tank follow VDD12.

PD stops the core, the bias and the buffers at once. After PD falls, a SystemVerilog sequencer counts reference-clock cycles, then enables the buffers and asserts READY. The coil is a lumped differential model outside the drawn core. The drawn core holds the pair, the coupling capacitors, the replica, the footer, the array and the varactors, and the clock buffer is drawn as a cell of its own. Both are clean in the kit's KLayout DRC deck and in LVS; the deck does not report two wide lines too close together, so their wide-line spacings were read apart from it (section 6.4).

Figures in this datasheet come from the sign-off run of a clean clone of the present design (`.ci/run` on 8 cores, in which `signoff run signoff/skavco.toml` ended SIGNOFF OPEN with 33 of its 36 rows met and its three planted faults caught, and `signoff run signoff/core.toml` and `signoff run signoff/buffer.toml` SIGNOFF PASS), unless a table or caption names another run. In every bench the core and the buffers are simulated from their extractions (capacitance only), while the coil model and the dividers are simulated from their schematics.

### 1.1 Block diagram

The blocks and their connections are shown below.

```
 VDDC ──┬─────────────────────────────┐
        │  coil 2 x 3.44 nH, k 0.6    │
     TANKP ────────────── TANKN       │
        │  array  varactor  │         │
        ├───────┬───────────┤         │
        │   Cc  X  Cc       │         │        ┌────────┐    ┌──────┐
       M1 ─ gates ─ M2      ├── Cb ── inverter ─ NOR ─ 2 inverters ─ CKP ── TSPC /2 (load)
        │  Rg from bias     │      (Rf self-bias)   BUF_EN
        └──── footer ───────┘         (same on the N side to CKN)
               │ PD (1.2 V)
              VSS
 IBIAS ─ switch ─ replica ─ Rg ─ gates     PD, REFCLK ─ sequencer ─ BUF_EN, READY
```

## 2. Ports

The macro has the ports below. Logic levels are those of the 1.2 V rail.

| Port | Direction | Range | Function |
|---|---|---|---|
| VDDC | supply | section 3 | core rail, coil centre tap |
| VDD12 | supply | section 3 | bias, switches, buffers and sequencer |
| VSS | ground | 0 V | |
| IBIAS | input | current into the pin, section 3 | replica reference from the chip's bias generator |
| PD | input | logic | power-down when high, asynchronous; must be high while VDDC and VDD12 rise, and each time it is raised, the first time after power-up included, must stay high for at least 1 us (section 5) |
| REFCLK | input | logic clock | sequencer clock, may keep running in power-down |
| CODE[3:0] | input | logic | band select, binary, CODE = 15 is the lowest band |
| VTUNE | input | section 3 | fine tune, frequency rises with VTUNE |
| CKP, CKN | output | logic | buffered clock, each loaded by a TSPC divider input |
| READY | output | logic | clock valid, raised by a REFCLK count that does not see the tank (section 5) |

## 3. Operating conditions

The macro is specified over the conditions below. Every row of section 4 is judged with IBIAS at 40 uA alone, and no row was run at another current. Less current lowers the pair's bias and with it the start-up margin at slow, so the chip's bias generator must not deliver less than 40 uA.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDC | 0.26 | 0.28 | 0.30 | V |
| VDD12 | 1.08 | 1.20 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| IBIAS, into the pin | 40 | 40 | | uA |
| REFCLK frequency | | 32 | | MHz |
| VTUNE | 0.2 | | 0.9 | V |
| CODE | 0 | | 15 | |

The rows of section 4 are judged at the three corners below. The start-up margin is judged at the slow corner at both -20 C and 85 C, and 20 fixed-seed mismatch samples run at the slow corner.

| Corner | Process | VDDC | VDD12 | Temperature | Passives |
|---|---|---|---|---|---|
| tt | tt | 0.28 V | 1.20 V | 27 C | typical |
| slow | ss | 0.26 V | 1.08 V | -20 C | worst case (wcs) |
| fast | ff | 0.30 V | 1.32 V | 85 C | best case (bcs) |

The IBIAS pin sits at the voltages below in steady oscillation (`signoff sim signoff/skavco.toml power --corner C`), so the chip's bias generator keeps at least 0.5 V of the 1.08 V rail.

| Corner | IBIAS pin | Pin above the bias node |
|---|---|---|
| slow | 0.575 V | 36 mV |
| tt | 0.473 V | 17 mV |
| fast | 0.371 V | 9 mV |

The benches apply the external parts and loads below.

| Item | Model in the benches |
|---|---|
| Coil | two coupled halves of 3.44 nH with 7.0 ohm each, k = 0.6, centre tap on VDDC; 11 nH and Q = 12 differential at 2.44 GHz; a model, never drawn |
| IBIAS source | PMOS mirror of kit devices on VDD12, whose current collapses when the macro opens the IBIAS path in power-down |
| CKP, CKN | input stage of a transistor-level TSPC divide-by-2 each |
| Control inputs | driven through 1 kohm with real edges |

## 4. Electrical characteristics

The rows of the specification are listed below with their limits. Min and Max are taken over the corners, temperatures and mismatch samples at which the row is judged, with the place in parentheses, and Typ is the value at tt. The same figures, with every bench figure named, are in "skavco electrical characteristics", which `make datasheet` generates from that run's values.

| Row | Parameter | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| function_typical | divider output over tank frequency after READY, code 8, VTUNE 0.55 V | 0.5000 (tt) | 0.5000 | 0.5000 (tt) | 0.4975 to 0.5025 | | extracted core and buffers, bench func |
| function | the same at every corner | 0.5000 (every corner) | 0.5000 | 0.5000 (every corner) | 0.4975 to 0.5025 | | extracted core and buffers, bench func |
| tuning_low | lowest frequency over the 16 codes and the VTUNE range | 2.141 (slow) | 2.195 | 2.254 (fast) | at most 2.36 | GHz | extracted core and buffers, bench tune |
| tuning_high | highest frequency over the 16 codes and the VTUNE range | 2.550 (slow) | 2.583 | 2.617 (fast) | at least 2.52 | GHz | extracted core and buffers, bench tune |
| tuning_gap | least overlap of adjacent codes inside 2.36 to 2.52 GHz | 41.90 (fast) | 45.83 | 45.83 (tt) | at least 0 | MHz | extracted core and buffers, bench tune |
| startup_margin | worst code's negative conductance over tank loss at 0.26 V | 2.19 (slow, 85 C) | | 2.62 (slow, -20 C) | at least 2 | | extracted core and buffers, bench startup |
| stress_vgs | peak gate-source voltage of the pair | 0.630 (fast) | 0.711 | 0.785 (slow) | at most 1.32 | V | extracted core and buffers, bench stress |
| stress_vds | peak drain-source voltage of the pair | 0.569 (slow) | 0.603 | 0.649 (fast) | at most 1.32 | V | extracted core and buffers, bench stress |
| wake_up | PD release to 90% of the final differential amplitude | 64.9 (fast) | 102.2 | 165.2 (slow) | at most 400 | ns | extracted core and buffers, bench wake |
| wake_up_mismatch | the same over 20 mismatch samples | 159.1 (slow, sample 19) | | 173.7 (slow, sample 9) | at most 400 | ns | extracted core and buffers, bench wake |
| power | core, buffers and bias in steady oscillation, worse of codes 0 and 15 | 0.805 (tt, code 0) | 0.805 | 0.805 (tt, code 0) | at most 1.4 | mW | extracted core and buffers, bench power |
| power_down_current | every supply and IBIAS with PD high, REFCLK running, sequencer as the flow's cell netlist | 0.707 (fast) | | 0.707 (fast) | at most 1 | uA | extracted core and buffers and routed sequencer's cells, bench pdown |
| buffer_stability | phase margin of the buffer's feedback loop, loaded by its next stage and the other buffer | 83.2 (slow) | 92.0 | 93.1 (fast) | at least 60 | deg | extracted buffers, bench bufloop |
| model_frequency | model against transistors, worst frequency error over the 16 codes at VTUNE 0.55 V | 0.109 (fast) | 0.271 | 0.441 (slow) | at most 1.5 | % | model and extracted core and buffers, bench model |
| phase_noise | worst code and VTUNE's phase-noise estimate at 2.5 MHz offset, with every frequency-modulation term | -119.93 (slow) | -119.78 | -119.38 (fast) | at most -118 | dBc/Hz | model, bench model |
| fom | figure of merit on core power at 2.5 MHz offset, worst code, tt | | 187.32, unmet | | at least 188 (stretch) | dBc/Hz | model, bench model |
| sequencer_bench | failures of the self-checking bench | | 0 | | at most 0 | | RTL in Icarus, bench seq |
| sequencer_reset | outputs unknown after reset in Icarus | | 0 | | at most 0 | | RTL in Icarus, bench seq |
| sequencer_slack_slow | worst setup or hold slack at the flow's slow corner (1.08 V, 125 C), 5% derate | | 0.380 | | at least 0 | ns | routed sequencer, bench flow |
| sequencer_slack_fast | worst setup or hold slack at the flow's fast corner (1.32 V, -40 C), 5% derate | | 0.129 | | at least 0 | ns | routed sequencer, bench flow |
| sequencer_route | routing and DRC violations | | 0 | | at most 0 | | routed sequencer, bench flow |

The power row is judged at tt alone. The report bench reads 0.792 mW at tt, 0.518 mW at slow and 1.246 mW at fast at code 8 and VTUNE 0.55 V in the same run. The buffers draw most of the rise over the earlier 0.683 mW at tt, since their first inverters, biased at their trip point, are twice as wide to drive their drawn wiring. The model's rows and the sequencer's come from the same sign-off run, and `signoff sim signoff/skavco.toml seq flow --corner tt` reads the same sequencer figures. The phase noise is an estimate built from .noise at the pair's operating points and at the offset, not from a periodic noise analysis, which ngspice lacks (section 4.3). The figure of merit misses its stretch goal at tt by 0.7 dB and is listed as open.

### 4.1 Project rows

The project holds the thin-oxide devices other than the pair at the same 1.32 V, asks for a settled amplitude of at least 0.5 V differential peak, so that a die that never oscillates cannot pass the wake-up row on its noise floor, holds the dividers at every code and both VTUNE ends, which the function rows check at code 8 alone, holds VDD12 pushing to 10 MHz/V, so that a regulator's 100 nV/sqrt(Hz) of rail noise adds under -130 dBc/Hz at 2.5 MHz, and holds the wake-up after the power-up and power-down sequence of section 5, with two shorter sequences kept as listed misses. These rows are judged in the same run.

| Row | Parameter | Min | Max | Limit | Unit |
|---|---|---|---|---|---|
| stress_pair_gate_drain | peak gate-drain voltage of the pair | | 0.785 (slow) | at most 1.32 | V |
| stress_array | peak gate-channel voltage of the array switches | | 1.035 (fast) | at most 1.32 | V |
| stress_varactor | peak gate-channel voltage of the varactors | | 0.829 (slow) | at most 1.32 | V |
| stress_footer | peak gate-source and gate-drain voltage of the footer | | 1.050 (fast) | at most 1.32 | V |
| stress_buffer | peak voltage across any terminal pair of the buffers' devices, BUF_EN at the sequencer's time | | 1.366 (fast), unmet | at most 1.32 | V |
| stress_amplitude | steady differential amplitude at codes 0 and 15 | 0.530 (slow) | | at least 0.5 | V |
| vdd12_pushing | frequency change per volt of VDD12, 50 mV either side, code 8, VTUNE 0.55 V | 0.55 (slow) | 8.12 (tt) | at most 10 | MHz/V |
| divide_every_code_low | least divider output over tank frequency, 16 codes at both VTUNE ends | 0.49997 (tt) | | at least 0.4975 | |
| divide_every_code_high | greatest divider output over tank frequency, 16 codes at both VTUNE ends | | 0.50161 (slow) | at most 0.5025 | |
| phase_noise_estimate | the phase-noise estimate of the short noise bench at its worst corner | -119.38 (fast) | -119.38 (fast) | at most -118 | dBc/Hz |
| wake_amplitude | flat differential amplitude 435 to 465 ns after release | 0.531 (slow) | | at least 0.5 | V |
| wake_amplitude_mismatch | the same over 20 mismatch samples | 0.526 (slow, sample 9) | | at least 0.5 | V |
| wake_after_powerup | PD released 1 us after a 10 ns ramp of the rails, to 90% of the final amplitude | 64.83 (fast) | 165.09 (slow) | at most 400 | ns |
| wake_after_pd_pulse | PD high for 1 us on a running tank, release to 90% of the final amplitude | 64.88 (fast) | 165.63 (slow) | at most 400 | ns |
| wake_after_powerup_100ns | PD released 100 ns after the ramp | | no start in the 475 ns record (slow), unmet | at most 400 | ns |
| wake_after_pd_pulse_400ns | PD high for 400 ns on a running tank | | no start in the 475 ns record (slow), unmet | at most 400 | ns |

stress_buffer is not met and stands on the pending list, out of reach after three recorded attempts. The buffers' gates stay within about 1.26 V when BUF_EN rises into a running tank, but the rail-to-rail output stages overshoot the 1.32 V rail at the fast corner by the Miller step of each inverter.

wake_after_powerup_100ns and wake_after_pd_pulse_400ns are sequences that section 5 forbids, kept as listed misses, and their bench reads the record's 475 ns after release as t90 when the swing never reaches 90% of the 0.5 V that the settled window needs.

### 4.2 Further figures

The tune bench also runs every code at both VTUNE ends into the dividers. The divide ratio reads 0.50023 to 0.50161 at slow, where the buffers' self-bias is still settling in the 8 ns window, and 0.49997 to 0.50003 at tt and fast. The buffers' duty cycle reads as below.

| Corner | Duty cycle of the buffer output |
|---|---|
| slow | 0.426 to 0.478 |
| tt | 0.485 to 0.489 |
| fast | 0.480 to 0.482 |

The same bench reads the least overlap of adjacent codes over the whole band, which the band-select calibration needs to be about 30 MHz, and the tuning range of code 15 in units of the mean step between codes (LSB).

| Corner | Least overlap | Code 15's range | Mean LSB | Code 15's range in LSB |
|---|---|---|---|---|
| slow | 45.12 MHz | 54.94 MHz | 22.61 MHz | 2.43 |
| tt | 45.83 MHz | 55.85 MHz | 21.24 MHz | 2.63 |
| fast | 41.90 MHz | 55.08 MHz | 19.73 MHz | 2.79 |

At tt the drain peaks at 2.11 times VDDC (report bench), rather than about 3.5 for a class-D tank with ideal switches, because the AC-coupled gate turns each switch off before the opposite drain returns to ground. The drawn core alone with the coil model, judged by `signoff run signoff/core.toml` in the same sign-off run, has a start-up margin of 2.28 at the slow corner and 85 C, and 2.72 at -20 C. The drawn buffers alone, judged by `signoff run signoff/buffer.toml` in the same run on the tank swing that the tune bench recorded at slow, code 0 and VTUNE 0.9 V (2.550 GHz), divide by exactly 2 with a duty cycle of 0.495 to 0.498, and still do with that swing played 5% faster (0.561 to 0.566).

The five crossings of the corner ranges (`make crossings`, outside CI) are tabled in "skavco at the crossings", section 2. Every row holds at each of them except stress_buffer, which reads 1.368 V at fast and cold with the 1.32 V rail. The power-down current at the slow, cold crossing is 0.00057 uA.

The macro's sensitivity to the inputs whose noise is the user's is given below. The report bench reads each at code 8, VTUNE 0.55 V, with the input stepped either side of its nominal value and the circuit at its new operating point (the sign-off run's report bench at each corner). The VDDC figures are therefore settled ones, with the pair's and the varactors' gates re-biased through their megohm feeds, whose poles lie near 20 to 60 kHz. They hold only for changes of VDDC slower than those feeds and must not be used to budget VDDC noise at the 2.5 MHz offset. At the offset the gates follow the tank's DC level through their coupling MIMs, and VDDC pushes the tank far harder, by an amount that no bench of the project measures. The VTUNE, VDD12 and IBIAS figures can be used to budget the noise of those inputs.

| Input | Step | tt | slow | fast |
|---|---|---|---|---|
| VTUNE | 0.50 to 0.60 V | 131.3 MHz/V | 143.9 MHz/V | 114.4 MHz/V |
| VDDC, settled, slow changes only | 0.26 to 0.30 V | 6.1 MHz/V | 22.4 MHz/V | 3.0 MHz/V |
| VDD12 | 50 mV either side | -8.12 MHz/V | 0.55 MHz/V | -5.86 MHz/V |
| IBIAS | 36 to 44 uA | 0.205 MHz/uA | 0.216 MHz/uA | 0.173 MHz/uA |

VTUNE's gain at code 0 is steepest near 0.4 V, 192 to 225 MHz/V over 0.3 to 0.5 V at the three corners, and falls to 1.1 to 1.9 MHz/V between 0.8 and 0.9 V (tune bench), so a noisy VTUNE matters most in the lower half of its range. The two clock buffers neutralise each other's Miller charge, which keeps VDD12 pushing low (see the note on VDD12 pushing from the clock buffers).

The phase-noise estimate at fast, the worst corner, reads -119.38 dBc/Hz at code 0 and VTUNE 0.50 V (model bench at fast in the same run). Its terms at that point are listed below.

| Term | dBc/Hz at 2.5 MHz |
|---|---|
| Leeson, noise at the carrier | -119.79 |
| Varactor gates, each its own | -131.96 |
| Varactor shared level | -152.61 |
| Pair gates, own and bias together | -134.16 |
| Array switch nodes | -147.70 |
| Common source | -160.57 |
| All frequency-modulation terms | -129.81 |

### 4.3 Model

The model of "skavco frequency and phase-noise model" takes the tank's capacitance per bit, the varactor's C-V, the harmonics of the steady swing, the core power and the noise at the tank's port and at every node that moves the frequency from block simulations of the extracted core at each corner. It is checked against 16 transients of the analog top at VTUNE = 0.55 V. The figures at each corner are given below (model bench in the sign-off run; `make model-record` runs the same bench).

| Corner | Worst frequency error | Phase noise at 2.5 MHz, worst point | Leeson term | Frequency-modulation terms | Figure of merit, worst code | Noise factor, code 0 | Loaded Q, code 0 | Differential amplitude | Core power |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.271% (code 0) | -119.78 dBc/Hz (code 0, 0.50 V) | -120.20 dBc/Hz | -130.13 dBc/Hz | 187.32 dBc/Hz | 3.79 dB | 5.43 | 0.596 V | 0.188 mW |
| slow | 0.441% (code 0) | -119.93 dBc/Hz (code 0, 0.50 V) | -120.35 dBc/Hz | -130.28 dBc/Hz | 187.93 dBc/Hz | 4.00 dB | 5.48 | 0.555 V | 0.169 mW |
| fast | 0.109% (code 0) | -119.38 dBc/Hz (code 0, 0.50 V) | -119.79 dBc/Hz | -129.81 dBc/Hz | 186.50 dBc/Hz | 3.64 dB | 5.31 | 0.633 V | 0.211 mW |

The phase noise is a Leeson estimate whose noise factor comes from .noise at the pair's DC point and at its zero crossing, with every device counted as if that point held for the whole cycle, plus the frequency-modulation terms, each a node's noise density at the offset times the frequency's sensitivity to that node. It errs high, and ngspice has no periodic noise analysis. The loaded Q includes the switches and the footer through the energy balance of the steady swing.

### 4.4 Model record over the rail and temperature

`make model-record` runs the model bench at tt across VDDC and temperature, outside CI. The table below gives the model's tuning span over the 16 codes and VTUNE from 0.2 to 0.9 V, its worst phase-noise estimate over the same points with every frequency-modulation term, and its error against the 16 transients at VTUNE = 0.55 V. "skavco model record" holds the same run with the three corners.

| VDDC | Temperature | Lowest | Highest | Phase noise at 2.5 MHz, worst | Model error, worst code |
|---|---|---|---|---|---|
| 0.26 V | 27 C | 2.197 GHz | 2.575 GHz | -119.2 dBc/Hz | 0.19% |
| 0.28 V | -20 C | 2.192 GHz | 2.568 GHz | -120.3 dBc/Hz | 0.43% |
| 0.28 V | 27 C | 2.198 GHz | 2.575 GHz | -119.8 dBc/Hz | 0.27% |
| 0.28 V | 85 C | 2.204 GHz | 2.581 GHz | -119.2 dBc/Hz | 0.08% |
| 0.30 V | 27 C | 2.198 GHz | 2.575 GHz | -120.3 dBc/Hz | 0.35% |

The model's own pushing at code 8 reads -50 to -56 MHz/V over that range. It counts only the swing's effect on the varactor's large-signal capacitance and on the harmonics, while VDDC also moves the tank's DC level against the varactor's gates, and the report bench's transistors read +6.1 MHz/V at tt (section 4.2). The transistor figure is the one to use for slow changes of VDDC, and neither figure holds for VDDC noise at the offset (section 4.2).

## 5. Power-down and wake-up timing

With PD high the footer is off, the pair's gates are pulled to VSS once the release bypass has closed, the IBIAS path is open, the varactor bias is off, the buffers are disabled with their outputs low, and the sequencer's clock gate is closed, so REFCLK may keep running. PD acts asynchronously, and the stress rows of section 4 include power-down entry while the core oscillates. In power-down the macro draws 0.707 uA at fast with REFCLK running (row power_down_current): 0.107 uA from VDDC, 0.573 uA from VDD12 and 0.027 uA into IBIAS.

PD must be high while VDDC and VDD12 rise, and each time PD is raised, the first time after power-up included, it must stay high for at least 1 us. PD also resets the sequencer, whose flops have no other reset. The release bypass, which ties the pair's gates to the bias node and the varactors' gates to their level, takes its timing from a node that PD charges through about 600 kohm and 0.37 pF. It closes only once that node has charged past an inverter's threshold, 321 ns after PD rises at slow, 211 ns at tt and 126 ns at fast, and after release it stays closed while the node discharges. A shorter PD-high time leaves the gates away from their bias and the bypass opening early, and the gates then recover only through their megohm feeds, in microseconds (section 5.1). The rows below hold the wake-up at the shortest time, at code 15 and VTUNE 0.2 V with the 1 mV kick and the tank's noise at release, and BUF_EN raised 423 ns after release.

| Row | Sequence | slow | tt | fast | Limit |
|---|---|---|---|---|---|
| wake_after_powerup | VDDC, VDD12, IBIAS and the control inputs ramped from zero in 10 ns with PD high, PD released 1 us later | 165.09 ns | 102.23 ns | 64.83 ns | at most 400 ns |
| wake_after_pd_pulse | PD high for 1 us on a running tank | 165.63 ns | 102.88 ns | 64.88 ns | at most 400 ns |

After PD falls, IBIAS charges the bias node, the gates follow through Rg, and the tank grows from its own noise to its final amplitude. The sequencer's reset is released through two flops on REFCLK, and its count then raises BUF_EN and, two cycles later, READY. The events below are measured from the fall of PD, and every run in the table simulates the extracted core and buffers.

| Event | Time after PD falls | Condition | Run |
|---|---|---|---|
| bias node within 2% of its final value | 82.95 ns | slow, code 15, VTUNE 0.2 V | sign-off run, bench wake |
| tank at 90% of its final amplitude | row wake_up, section 4 | slow, code 15, VTUNE 0.2 V | sign-off run |
| gates' mean over a period within 2% of its final value | 211.59 ns | slow, code 15, VTUNE 0.2 V | sign-off run, bench wake |
| BUF_EN rises | 422.92 ns, 14th rising REFCLK edge | tt, code 8, VTUNE 0.55 V, PD falling while REFCLK is high | sign-off run, bench func |
| READY rises | 485.42 ns, 16th rising REFCLK edge | tt, code 8, VTUNE 0.55 V, PD falling while REFCLK is high | sign-off run, bench func |

When PD falls while REFCLK is high, as in the function bench, the gate that PD closes on REFCLK at the pin opens into a high clock, and the synchroniser takes that rise as an edge. When PD falls while REFCLK is low, BUF_EN and READY rise one REFCLK period later, on the 15th and 17th rising edges. The wake bench raises BUF_EN through its 1 kohm input 423 ns after the release, the function bench's time at tt, so its buffers and dividers stay static through the growth, while the function bench lets the sequencer raise BUF_EN. The clock on CKP and CKN is valid once READY is high. READY counts REFCLK cycles from the fall of PD and does not see the tank, so it is valid only when the power-up and power-down sequence above is kept.

### 5.1 Sequences that break the wake-up

The sequences below break the rule above and fail. Each was run on the extracted core and buffers at code 15 and VTUNE 0.2 V with the 1 mV kick and the tank's noise, by the benches powerup and pdpulse (`signoff sim signoff/skavco.toml BENCH --corner CORNER --samples 0 --at NAME=VALUE`). The first two stay as rows of the sign-off, listed as misses.

| Sequence | Corner | Result | Row or run |
|---|---|---|---|
| PD high for 400 ns on a running tank | slow | no start in the 475 ns after release: the bypass closed 321 ns after PD rose and pulled the gates only to 108 mV, and opened again 91 ns after release | wake_after_pd_pulse_400ns |
| PD released 100 ns after the ramp | slow | no start in the 475 ns after release: the bypass never closed and the gates sat at 223 mV, where the rising tank left them | wake_after_powerup_100ns |
| PD released 100 ns after the ramp | tt and fast | no start in the 475 ns after release, gates at 237 and 249 mV | powerup, release_ns=100 |
| PD released 500 ns after the ramp | slow | the tank settles at 0.498 V, under the 0.5 V of the wake-up's settled window | powerup, release_ns=500 |
| PD high for 500 ns on a running tank | slow | the tank settles at 0.495 V | pdpulse, pd_high_ns=500 |
| Whole macro, PD released too soon after the ramp | any | READY still rises on its REFCLK count while the tank is silent | follows from the rows above and the sequencer's count |
| Whole macro, PD low while the rails rise | any | the sequencer's flops are never reset, so BUF_EN and READY are undefined, and the bypass never closes | follows from the sequencer's reset |

PD pulses that end before the bypass closes, 200 and 300 ns at slow, leave the gates at their running level, and the tank restarts within 32 ns. They are not covered by the rule and are not specified. The runs that chose 1 us are tabled in the note on the wake-up after a short power-down.

## 6. Curves

### 6.1 Frequency against VTUNE

The figure below shows the model's frequency of each of the 16 codes against VTUNE at tt, with the band of 2.36 to 2.52 GHz shaded. At the VTUNE ends the model's band edges lie within 0.51% of the tune bench's transistor figures in the sign-off run, the largest gap at the slow corner's top (2.537 against 2.550 GHz, model low), and 2.259 against 2.254 GHz at the fast corner's bottom. The same curves at the other corners, supplies and temperatures are summed up in "skavco model record".

![Frequency against VTUNE](plots/frequency.png)

Figure 1. Frequency against VTUNE for the 16 codes, model at tt. Run: `make model-record` (`signoff sim signoff/skavco.toml model --corner tt`, bench model), drawn by `scripts/plots/frequency.py`.

### 6.2 Start-up envelope at the slow corner

The figure below shows the differential tank voltage after PD falls at the slow corner, on the nominal die at code 15 and VTUNE 0.2 V, with its envelope from zero crossings and peaks and the 90% point marked.

![Start-up envelope at the slow corner](plots/wake_slow.png)

Figure 2. Start-up envelope at the slow corner. Run: `signoff sim signoff/skavco.toml wake --corner slow --samples 0 -j 1` (bench wake, corner slow, no mismatch), drawn by `scripts/plots/wake.py` through `make doc/plots/wake_slow.png`.

### 6.3 Phase noise against offset

The figure below shows the model's phase-noise estimate of the worst code (code 0) at each corner against offset, at that code's worst VTUNE, with the limit of -118 dBc/Hz at 2.5 MHz marked. It is the Leeson estimate from .noise at the pair's operating points plus the frequency-modulation terms from .noise of each node at each offset, not a periodic noise analysis.

![Phase noise against offset](plots/phase_noise.png)

Figure 3. Phase-noise estimate against offset, worst code at tt, slow and fast. Run: `make model-record` (`signoff sim signoff/skavco.toml model --corner tt,slow,fast`, bench model), drawn by `scripts/plots/phase_noise.py`.

### 6.4 Layout

The figure below shows the drawn core, 18293 um2, with the tank's axis vertical, TANKP on the left and TANKN on the right. From the top edge down it holds the vss pin between the coil connections, the footer's MIM over the VSS plate, the footer, the pair with its gate buses between two VSS shields, the coupling MIMs, the varactors and fixed MIMs, the array under its TopMetal2 bars and a logic row, with the other pins along the bottom edge. Each tank node runs to its coil pin on 10 um of TopMetal2 over TopMetal1. The wiring's resistance, which the extraction does not hold, takes 2.3% of the tank's Q at code 0 and 4.0% at code 15 (`make wiring`, note on the wiring resistance of the drawn core).

![Layout of the drawn core](core_layout.png)

Figure 4. Layout of the drawn core, without the implant and marker layers. Drawn by `layout/core.py` (`make layout`), which writes the GDS and this picture. DRC and LVS are judged by `signoff run signoff/core.toml`. The kit's deck as run there reports the wide-line spacing rules of Metal2 to Metal5 (Mn.e, Mn.f) only beside a narrower line, so the spacings between two wide lines, on Metal1 to Metal5 of the core and the buffer, were read by a KLayout script outside the project on the present layout, with none under the rules' 0.24 um and 0.6 um (0.22 um and 0.6 um on Metal1); CI does not run that script.

The clock buffer is drawn as its own cell, 399.15 um2, with its coupling MIM and tank pin at the bottom, the first inverter, NOR and output stages between the VDD12 and VSS rails, and the gate, feedback and cross pins on its right edge, which faces the tank's axis.

![Layout of the clock buffer](buffer_layout.png)

Figure 5. Layout of the clock buffer, without the implant and marker layers. Drawn by `layout/buffer.py` (`make layout`). DRC and LVS are judged by `signoff run signoff/buffer.toml`, which also holds the buffers alone on the tank swing of the band's top at slow.

The analog top places the two buffers on the core's top edge, mirrored about the tank's axis, with short straps across the axis for each gate's feedback and each cross pin. Its supplies, BUF_EN and clock outputs are not routed yet, and the floorplan itself is not run through DRC or LVS.

![Floorplan of the analog top](analog_layout.png)

Figure 6. Floorplan of the analog top without the coil. Drawn by `layout/analog.py` (`make layout`) from the two cells' GDS.
