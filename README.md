# skavco

skavco is a class-D LC VCO hard macro for the 2.4 GHz Bluetooth Low Energy radio of a wearable patch, on IHP SG13G2. A grounded-source cross-coupled NMOS pair switches each tank node to ground for half a period while the tank rings the other node up in a half sine. The gates are AC-coupled through MIM capacitors and biased from a threshold-tracking replica, so the core runs from a 0.26 to 0.30 V rail. A 4-bit switched-capacitor array selects one of 16 bands, an AC-coupled NMOS varactor tunes within a band, and AC-coupled self-biased inverter buffers deliver CKP and CKN at 1.2 V logic levels. A SystemVerilog sequencer counts reference-clock cycles after power-down release, then enables the buffers and asserts READY.

This first cut works at transistor level with a bench for every transistor row of the specification. The core is drawn and clean in DRC and LVS, but the macro's benches still simulate its schematic, so every row that the specification sets on the extracted core is judged on the schematic for now.

## 1. Block diagram

```
 VDDC ──┬─────────────────────────────┐
        │  coil 2 x 3.44 nH, k 0.6    │
     TANKP ────────────── TANKN       │
        │  array  varactor  │         │
        ├───────┬───────────┤         │
        │   Cc  X  Cc       │         │        ┌────────┐    ┌──────┐
       M1 ─ gates ─ M2      ├── Cb ── inverter ─ NOR ──── CKP ── TSPC /2 (bench load)
        │  Rg from bias     │      (Rf self-bias)   BUF_EN
        └──── footer ───────┘         (same on the N side to CKN)
               │ PD (1.2 V)
              VSS
 IBIAS ─ switch ─ replica ─ Rg ─ gates     PD, REFCLK ─ sequencer ─ BUF_EN, READY
```

## 2. Results

The rows of the specification are judged by `signoff run signoff/skavco.toml` (the sign-off step of `make test`) at the corners of the lock: tt (0.28 V, 1.2 V, 27 C), slow (ss, 0.26 V, 1.08 V, -20 C, worst-case passives) and fast (ff, 0.30 V, 1.32 V, 85 C, best-case passives). Each figure below is the worst over those runs, and every one comes from the schematic, because the macro's benches still simulate the core's schematic. The function, tuning, start-up and stress figures come from the run on a clean clone of the present design. The others come from the first cut's run, whose circuit differed only in the footer's gate drive and the IBIAS switch.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| function_typical, divider over tank frequency | 0.4975 to 0.5025 | 0.5000 | tt | schematic, bench func |
| function, every corner | 0.4975 to 0.5025 | 0.5000 | tt, slow, fast | schematic, bench func |
| tuning_low, lowest frequency | at most 2.36 GHz | 2.315 GHz | fast | schematic, bench tune |
| tuning_high, highest frequency | at least 2.52 GHz | 2.626 GHz | slow | schematic, bench tune |
| tuning_gap, least overlap of adjacent codes | at least 0 MHz | 8.9 MHz | slow | schematic, bench tune |
| startup_margin, negative conductance over tank loss | at least 2 | 3.18 | slow, 85 C | schematic, bench startup |
| stress_vgs, pair gate-source peak | at most 1.32 V | 0.829 V | slow | schematic, bench stress |
| stress_vds, pair drain-source peak | at most 1.32 V | 0.682 V | fast | schematic, bench stress |
| wake_up, release to 90% amplitude | at most 400 ns | 118.8 ns | slow | schematic, bench wake |
| wake_up_mismatch, 20 seeds | at most 400 ns | 124.3 ns | slow, sample 1 | schematic, bench wake |
| power, core, buffers and bias | at most 1.4 mW | 0.459 mW | tt, code 15 | schematic, bench power |
| power_down_current | at most 1 uA | 0.294 uA | fast | schematic, bench pdown |
| buffer_stability, phase margin | at least 60 deg | 78.5 deg | slow | schematic, bench bufloop |
| model_frequency, phase_noise, fom | | not built | | model |
| sequencer_bench, sequencer_reset, slack and routing | | not built | | RTL and flow |

The project adds rows of its own to the same run. The thin-oxide devices other than the pair are held at 1.32 V, and the settled wake-up amplitude must reach 0.5 V differential peak, so that a die that never oscillates cannot pass the wake-up row on its noise floor.

| Row | Limit | Result | Where |
|---|---|---|---|
| stress_pair_gate_drain | at most 1.32 V | 0.830 V | slow |
| stress_array | at most 1.32 V | 1.044 V | fast |
| stress_varactor | at most 1.32 V | 1.036 V | fast |
| stress_buffer, every terminal pair, BUF_EN at the sequencer's time | at most 1.32 V | 1.562 V, unmet and pending | fast |
| stress_footer | at most 1.32 V | 1.050 V | fast |
| stress_amplitude, steady amplitude behind the peaks | at least 0.5 V | 0.558 V | slow |
| wake_amplitude | at least 0.5 V | 0.560 V | slow |
| wake_amplitude_mismatch, 20 seeds | at least 0.5 V | 0.556 V | slow, sample 1 |

The footer's gate is held at four fifths of VDD12. The buffers exceed the 1.32 V goal once BUF_EN rises into a running tank as the sequencer does it, and the start-up margin of the drawn core, extracted, reads 2.86 at slow and 85 C (`signoff run signoff/core.toml`). The stress peaks count only from a running oscillator, so the same run also holds the steady amplitude at codes 0 and 15.

The typical report below comes from one run, `signoff sim signoff/skavco.toml report --corner tt`, at 0.28 V, 1.2 V and 27 C.

| Figure | Value |
|---|---|
| Code 0, VTUNE 0.2 / 0.9 V | 2.6201 / 2.6767 GHz |
| Code 8, VTUNE 0.2 / 0.9 V | 2.3919 / 2.4368 GHz |
| Code 15, VTUNE 0.2 / 0.9 V | 2.2353 / 2.2720 GHz |
| Differential amplitude, code 8, VTUNE 0.55 V | 0.619 V peak |
| Drain peak over VDDC | 2.22 |
| Power from VDDC (core) | 0.214 mW |
| Power from VDD12 (buffers, array drivers, varactor bias) | 0.192 mW |
| Power of IBIAS at 1.2 V | 0.048 mW |
| Total | 0.453 mW |
| Pushing, code 8, VDDC 0.26 to 0.30 V | 138 MHz/V |

The drain peaks at 2.2 times VDDC rather than the 3.5 of an ideal class-D tank, because the AC-coupled gate swing leaves each switch near 15 ohm. The phase-noise estimate of the model will use this amplitude.

## 3. Set-up

The project needs the `signoff` sign-off command, KLayout with its Python module (`$PYTHON_EXE`), Magic and netgen for the drawn core, ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13, GNU make, Python 3.11 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which CI prints.

```
make          # builds the sequencer and runs the typical whole-macro simulation and report
make layout   # draws the core into build/layout/core.gds
make test     # unit tests, then signoff run on signoff/skavco.toml and signoff/core.toml
```

`make sim BENCH=wake CORNER=slow` runs one bench at one corner while working.

## 4. Ports

The macro has the ports below. Logic levels are those of the 1.2 V rail.

| Port | Direction | Range | Function |
|---|---|---|---|
| VDDC | supply | 0.26 to 0.30 V, 0.28 V nominal | core rail, coil centre tap |
| VDD12 | supply | 1.08 to 1.32 V | bias, switches, buffers and sequencer |
| VSS | ground | 0 V | |
| IBIAS | input | 40 uA into the pin, which sits near 0.59, 0.49 and 0.39 V at slow, tt and fast (DC operating points of the bias block) | replica reference from the chip's bias generator |
| PD | input | logic | power-down when high, asynchronous |
| REFCLK | input | 32 MHz logic clock | sequencer clock, may run in power-down |
| CODE[3:0] | input | logic | band select, binary, CODE = 15 is the lowest band |
| VTUNE | input | 0.2 to 0.9 V | fine tune, frequency rises with VTUNE |
| CKP, CKN | output | logic | buffered clock, each loaded by a TSPC divider input |
| READY | output | logic | clock valid |

## 5. Views

The state of each view is given below.

| View | State |
|---|---|
| Schematic (hand-written SPICE in `spice/`) | first cut of every block |
| Schematic simulation | every transistor row at every corner of the lock |
| Layout | core drawn by `layout/core.py` (`make layout`), picture in `doc/core_layout.png` |
| DRC and LVS | clean DRC and an LVS match in `signoff run signoff/core.toml` |
| Extraction | capacitance only, 18209 um2 |
| Extracted simulation | start-up margin only, in `signoff/core.toml`; every other bench still simulates the schematic |
| Model | not built |
| Sequencer RTL | in co-simulation; self-checking bench, reset test and flow not built |

## 6. Tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: pair, bias, footer, array, varactor, coil, buffer, tspc, and the levels above (core, analog top, macro top, sequencer wrapper) |
| `rtl/` | the wake-up sequencer |
| `benches/` | ngspice decks and their measurement scripts |
| `skavco/` | measurement code (zero crossings, peaks, envelope, wake-up time) |
| `tests/` | unit tests of the measurement code, planted faults |
| `signoff/` | sign-off configurations (macro and drawn core), the locked limits and the pending list |
| `layout/` | the script that draws the core |
| `crossings/` | configuration and table script of `make crossings`, outside CI |
| `doc/` | review table and design notes |
