# skavco

skavco is a class-D LC VCO hard macro for the 2.4 GHz Bluetooth Low Energy radio of a wearable patch, on IHP SG13G2. A grounded-source cross-coupled NMOS pair switches each tank node to ground for half a period while the tank rings the other node up in a half sine. The gates are AC-coupled through MIM capacitors and biased from a threshold-tracking replica, so the core runs from a 0.26 to 0.30 V rail. A 4-bit switched-capacitor array selects one of 16 bands, an AC-coupled NMOS varactor tunes within a band, and AC-coupled self-biased inverter buffers, each followed by an enable NOR and two inverters, deliver CKP and CKN at 1.2 V logic levels. A SystemVerilog sequencer counts reference-clock cycles after power-down release, then enables the buffers and asserts READY.

Every transistor row of the specification has its bench. The core is drawn, clean in the kit's KLayout DRC deck and in LVS, and every bench of the macro simulates its extraction (capacitance only), while the coil model, the buffers and the dividers are simulated from their schematics.

## 1. Block diagram

```
 VDDC ──┬─────────────────────────────┐
        │  coil 2 x 3.44 nH, k 0.6    │
     TANKP ────────────── TANKN       │
        │  array  varactor  │         │
        ├───────┬───────────┤         │
        │   Cc  X  Cc       │         │        ┌────────┐    ┌──────┐
       M1 ─ gates ─ M2      ├── Cb ── inverter ─ NOR ─ 2 inverters ─ CKP ── TSPC /2 (bench load)
        │  Rg from bias     │      (Rf self-bias)   BUF_EN
        └──── footer ───────┘         (same on the N side to CKN)
               │ PD (1.2 V)
              VSS
 IBIAS ─ switch ─ replica ─ Rg ─ gates     PD, REFCLK ─ sequencer ─ BUF_EN, READY
```

## 2. Results

The rows of the specification are judged by `signoff run signoff/skavco.toml` (the sign-off step of `make test`) at the corners of the lock: tt (0.28 V, 1.2 V, 27 C), slow (ss, 0.26 V, 1.08 V, -20 C, worst-case passives) and fast (ff, 0.30 V, 1.32 V, 85 C, best-case passives). The table below gives the worst corner of each row in a clean-clone `.ci/run` of the present design on 8 cores with an empty HOME, which ended SIGNOFF OPEN with 33 of 36 rows met, the project's own stress_buffer row unmet and pending, the two power-down sequences that the datasheet forbids kept as listed misses, and every planted fault caught. The whole `.ci/run` took 1346 s of wall time and 2.34 CPU-hours (note on bench run times). The core and the buffers are simulated from their extractions (capacitance only) and the coil and dividers from their schematics, so the sign-off prints every row "on the schematic". Each row's minimum, typical and maximum over its corners are in "skavco electrical characteristics", which `make datasheet` generated from the same run, and in [the skavco datasheet](doc/datasheet.md), section 4.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| function, divider over tank frequency | 0.4975 to 0.5025 | 0.5000 at every corner | tt, slow, fast | extracted core and buffers, bench func |
| tuning_low, lowest frequency | at most 2.36 GHz | 2.254 GHz | fast | extracted core and buffers, bench tune |
| tuning_high, highest frequency | at least 2.52 GHz | 2.550 GHz | slow | extracted core and buffers, bench tune |
| tuning_gap, least overlap of adjacent codes | at least 0 MHz | 41.90 MHz | fast | extracted core and buffers, bench tune |
| startup_margin, negative conductance over tank loss | at least 2 | 2.19 (2.62 at -20 C) | slow, 85 C | extracted core and buffers, bench startup |
| stress_vgs, pair gate-source peak | at most 1.32 V | 0.785 V | slow | extracted core and buffers, bench stress |
| stress_vds, pair drain-source peak | at most 1.32 V | 0.649 V | fast | extracted core and buffers, bench stress |
| wake_up, release to 90% amplitude | at most 400 ns | 165.2 ns | slow | extracted core and buffers, bench wake |
| wake_up_mismatch, 20 seeds | at most 400 ns | 173.7 ns | slow, sample 9 | extracted core and buffers, bench wake |
| power, core, buffers and bias | at most 1.4 mW | 0.805 mW | tt, code 0 | extracted core and buffers, bench power |
| power_down_current | at most 1 uA | 0.707 uA | fast | extracted core and buffers and the flow's cell netlist, bench pdown |
| buffer_stability, phase margin | at least 60 deg | 83.2 deg | slow | extracted buffers, bench bufloop |
| model_frequency, model against 16 transients | at most 1.5% | 0.441% (0.271 at tt, 0.109 at fast) | slow, code 0 | model and extracted core and buffers, bench model |
| phase_noise, worst code and VTUNE at 2.5 MHz | at most -118 dBc/Hz | -119.38 dBc/Hz (-119.78 at tt, -119.93 at slow) | fast, code 0, VTUNE 0.50 V | model estimate with every frequency-modulation term, bench model |
| fom, stretch | at least 188 dBc/Hz | 187.32 dBc/Hz, unmet stretch | tt, code 0 | model, bench model |
| sequencer_bench, self-checking bench | 0 failures | 0 | once | RTL in Icarus, bench seq |
| sequencer_reset, unknown outputs after reset | 0 | 0 | once | RTL in Icarus, bench seq |
| sequencer_slack_slow, 5% derate | at least 0 ns | 0.380 ns | flow's slow corner | routed sequencer, bench flow |
| sequencer_slack_fast, 5% derate | at least 0 ns | 0.129 ns | flow's fast corner | routed sequencer, bench flow |
| sequencer_route, routing and DRC violations | 0 | 0 | once | routed sequencer, bench flow |

The tune bench also checks every code at both VTUNE ends for the divider: its ratio reads 0.50023 to 0.50161 at slow and 0.49997 to 0.50003 at tt and fast, which two project rows hold, and the buffers' duty cycle 0.426 to 0.478 at slow, 0.485 to 0.489 at tt and 0.480 to 0.482 at fast. The project adds rows of its own to the same run. The thin-oxide devices other than the pair are held at 1.32 V, the settled wake-up amplitude must reach 0.5 V differential peak, so that a die that never oscillates cannot pass the wake-up row on its noise floor, and VDD12 may push the tank by at most 10 MHz/V, so that a regulator's 100 nV/sqrt(Hz) adds under -130 dBc/Hz at 2.5 MHz. The short noise bench repeats the phase-noise estimate at its worst corner for the planted faults. Two more benches hold the wake-up after the power-up and power-down sequence that the datasheet, section 5, requires (PD high while the rails rise and for at least 1 us each time), and keep two shorter sequences, which fail, as listed misses.

| Row | Limit | Result | Where |
|---|---|---|---|
| stress_pair_gate_drain | at most 1.32 V | 0.785 V | slow |
| stress_array | at most 1.32 V | 1.035 V | fast |
| stress_varactor | at most 1.32 V | 0.829 V | slow |
| stress_buffer, every terminal pair, BUF_EN at the sequencer's time | at most 1.32 V | 1.366 V, unmet and pending, out of reach after three attempts | fast |
| stress_footer | at most 1.32 V | 1.050 V | fast |
| stress_amplitude, steady amplitude behind the peaks | at least 0.5 V | 0.530 V | slow |
| vdd12_pushing, code 8, VTUNE 0.55 V | at most 10 MHz/V | 8.12 MHz/V (0.55 at slow, 5.86 at fast) | tt |
| divide_every_code_low, 16 codes at both VTUNE ends | at least 0.4975 | 0.49997 | tt |
| divide_every_code_high, 16 codes at both VTUNE ends | at most 0.5025 | 0.50161 | slow |
| phase_noise_estimate, short noise bench | at most -118 dBc/Hz | -119.38 dBc/Hz | fast |
| wake_amplitude | at least 0.5 V | 0.531 V | slow |
| wake_amplitude_mismatch, 20 seeds | at least 0.5 V | 0.526 V | slow, sample 9 |
| wake_after_powerup, PD released 1 us after a 10 ns ramp of the rails | at most 400 ns | 165.09 ns | slow |
| wake_after_pd_pulse, PD high for 1 us on a running tank | at most 400 ns | 165.63 ns | slow |
| wake_after_powerup_100ns, PD released 100 ns after the ramp | at most 400 ns | no start by the end of the 475 ns record, a listed miss | slow |
| wake_after_pd_pulse_400ns, PD high for 400 ns on a running tank | at most 400 ns | no start by the end of the 475 ns record, a listed miss | slow |

The buffers' gates stay within about 1.26 V when BUF_EN rises into a running tank, but their rail-to-rail output stages overshoot the 1.32 V rail by the Miller step of each inverter. The drawn core alone with the coil model has its own configuration, `signoff/core.toml`, which the same run ends SIGNOFF PASS: DRC clean in the kit's KLayout deck, an LVS match, 18293 um2, and a start-up margin of the core alone of 2.28 at slow and 85 C (2.72 at -20 C), against the limit of 2. So does the drawn buffer's, `signoff/buffer.toml`: DRC clean, an LVS match, 399.15 um2, and the two buffers alone, on the tank swing that the tune bench recorded at slow, code 0 and VTUNE 0.9 V (2.550 GHz), divide by exactly 2 with a duty cycle of 0.495 to 0.498 (rows buffer_divides_low and buffer_divides_high), and still do with the swing played 5% faster (duty cycle 0.561 to 0.566). The five crossings of the corner ranges (`make crossings`, outside CI, on the present design) are tabled in "skavco at the crossings", section 2: every row holds at each of them except stress_buffer at fast and cold with a 1.32 V rail (1.368 V).

The drain peaks at 2.11 times VDDC at tt (`signoff sim signoff/skavco.toml report --corner tt`) rather than the 3.5 of an ideal class-D tank, because the AC-coupled gate turns each switch off before the opposite drain returns to ground (see the note on the pair's operating point). The replica is 15 um, 0.15 of a pair switch.

The model ("skavco frequency and phase-noise model") takes its parameters from block simulations of the extracted core at each corner and is checked against 16 transients of the analog top. Its phase noise is a Leeson estimate, whose noise factor comes from .noise at the pair's DC point and zero crossing with every device counted as if that point held for the whole cycle, plus a frequency-modulation term for every node whose noise at the offset moves the frequency. It errs high, and ngspice has no periodic noise analysis. At the worst point, fast, code 0 and VTUNE 0.50 V, the Leeson term reads -119.79 dBc/Hz and all the modulation terms together -129.81 dBc/Hz. The stretch figure of merit misses 188 dBc/Hz at tt by 0.7 dB, which is listed as open. `make model-record` runs the model across VDDC and temperature as well ("skavco model record"), and [the skavco datasheet](doc/datasheet.md) gathers the rows, timing and curves.

## 3. Set-up

The project needs the `signoff` sign-off command, KLayout with its Python module (`$PYTHON_EXE`), Magic and netgen for the drawn core, ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (platform ihp-sg13g2), GNU make, Python 3.11 with numpy, pytest and matplotlib (for the datasheet's plots), and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which CI prints.

```
make          # builds the sequencer and runs the typical whole-macro simulation and report
make layout   # draws the core into build/layout/core.gds
make flow     # the sequencer through the OpenROAD flow, and its cell netlist for the pdown bench
make test     # unit tests, then signoff run on signoff/skavco.toml, signoff/core.toml and signoff/buffer.toml
make seq      # the sequencer's self-checking bench and reset test in Icarus
make model-record   # the model at the corners and over VDDC and temperature, outside CI
make plots          # the datasheet's curves into doc/plots
make datasheet      # electrical characteristics from the last signoff run
make wiring         # the core's wiring resistance and tank loss into build/wiring, outside CI
make tank-replay    # the tank swing at the band's top at slow for the buffer bench, outside CI
```

`make sim BENCH=wake CORNER=slow` runs one bench at one corner while working.

## 4. Ports

The macro has the ports below. Logic levels are those of the 1.2 V rail.

| Port | Direction | Range | Function |
|---|---|---|---|
| VDDC | supply | 0.26 to 0.30 V, 0.28 V nominal | core rail, coil centre tap |
| VDD12 | supply | 1.08 to 1.32 V | bias, switches, buffers and sequencer |
| VSS | ground | 0 V | |
| IBIAS | input | 40 uA into the pin and not less ([the skavco datasheet](doc/datasheet.md), section 3), which sits at 0.575, 0.473 and 0.371 V at slow, tt and fast in steady oscillation, 36, 17 and 9 mV above the bias node (`signoff sim signoff/skavco.toml power --corner C`), so the bias generator keeps at least 0.5 V of the 1.08 V rail | replica reference from the chip's bias generator |
| PD | input | logic | power-down when high, asynchronous; must be high while VDDC and VDD12 rise, and each time it is raised, the first time after power-up included, must stay high for at least 1 us ([the skavco datasheet](doc/datasheet.md), section 5) |
| REFCLK | input | 32 MHz logic clock | sequencer clock, may run in power-down |
| CODE[3:0] | input | logic | band select, binary, CODE = 15 is the lowest band |
| VTUNE | input | 0.2 to 0.9 V | fine tune, frequency rises with VTUNE |
| CKP, CKN | output | logic | buffered clock, each loaded by a TSPC divider input |
| READY | output | logic | clock valid, raised by a REFCLK count that does not see the tank ([the skavco datasheet](doc/datasheet.md), section 5) |

## 5. Views

The state of each view is given below.

| View | State |
|---|---|
| Schematic (hand-written SPICE in `spice/`) | first cut of every block |
| Schematic simulation | coil model and dividers; the core's schematic sits about 4% higher in frequency than its extraction |
| Layout | core drawn by `layout/core.py` and the clock buffer by `layout/buffer.py` (`make layout`), pictures in `doc/core_layout.png` and `doc/buffer_layout.png`; the floorplan of the analog top without the coil, the core with the two buffers mirrored about the tank's axis, by `layout/analog.py` in `doc/analog_layout.png`, its supplies and outputs not routed and not itself checked |
| DRC and LVS | clean DRC in the kit's KLayout deck and an LVS match in `signoff run signoff/core.toml` and `signoff run signoff/buffer.toml`; that deck, as the sign-off runs it, reports the wide-line spacing rules of Metal2 to Metal5 (Mn.e: 0.24 um beside a line wider than 0.39 um over more than 1 um; Mn.f: 0.6 um beside one wider than 10 um over more than 10 um) only where the other line is narrower, not between two wide lines, so the core's and the buffer's spacings to those two rules, and to Metal1's alike, were read by a KLayout script outside the project on the present layout (none broken) and are not checked in CI (note on the wide-line spacings of the core) |
| Extraction | capacitance only, core 18293 um2, buffer 399.15 um2; `make wiring` estimates the core's wiring resistance outside CI (note on the wiring resistance of the drawn core) |
| Extracted simulation | every bench of `signoff/skavco.toml` (core and buffers), the start-up margin of the core alone in `signoff/core.toml`, and the buffers alone on a replayed tank swing in `signoff/buffer.toml` |
| Model | `skavco/model.py`, parameters from block simulations of the extracted core by the bench model, described in "skavco frequency and phase-noise model" |
| Sequencer RTL | in co-simulation in the function bench, self-checking bench and reset test in Icarus (bench seq) |
| Sequencer layout | routed by the stock OpenROAD flow (`flow/run.sh`, bench flow); its cell netlist is simulated in the pdown bench |

## 6. Tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: pair, bias, footer, array, varactor, coil, buffer, tspc, and the levels above (core, analog top, macro top, sequencer wrapper) |
| `rtl/` | the wake-up sequencer |
| `benches/` | ngspice decks and their measurement scripts |
| `skavco/` | measurement code (zero crossings, peaks, envelope, wake-up time), the model, the flow's report reader and cell-netlist writer, the datasheet's readers, the wiring estimate of the drawn core |
| `tests/` | unit tests, planted faults, and the test inputs in `tests/cases/` |
| `signoff/` | sign-off configurations (macro, drawn core and drawn buffer), the locked limits and the pending list |
| `layout/` | the scripts that draw the core, the clock buffer and the analog floorplan, their shared drawing module, and the configuration of the core's resistance extraction |
| `flow/` | the OpenROAD flow script, its configuration and constraints |
| `scripts/` | the datasheet's plot scripts, its table generator and the model record's collector |
| `crossings/` | configuration and table script of `make crossings`, outside CI |
| `doc/` | datasheet, model description, review table and design notes |
