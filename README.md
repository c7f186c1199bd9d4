# skavco

skavco is a class-D LC VCO hard macro for the 2.4 GHz Bluetooth Low Energy radio of a wearable patch, on IHP SG13G2. A grounded-source cross-coupled NMOS pair switches each tank node to ground for half a period while the tank rings the other node up in a half sine. The gates are AC-coupled through MIM capacitors and biased from a threshold-tracking replica, so the core runs from a 0.26 to 0.30 V rail. A 4-bit switched-capacitor array selects one of 16 bands, an AC-coupled NMOS varactor tunes within a band, and AC-coupled self-biased inverter buffers deliver CKP and CKN at 1.2 V logic levels. A SystemVerilog sequencer counts reference-clock cycles after power-down release, then enables the buffers and asserts READY.

This first cut works at transistor level with a bench for every transistor row of the specification. The core is not drawn yet, so every row that the specification sets on the extracted core is judged on the schematic for now.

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

RESULTS_TABLE

## 3. Set-up

The project needs the `signoff` sign-off command, ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13, GNU make, Python 3.11 with numpy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`, which CI prints.

```
make          # builds the sequencer and runs the typical whole-macro simulation and report
make test     # unit tests, then signoff run signoff/skavco.toml
```

`make sim BENCH=wake CORNER=slow` runs one bench at one corner while working.

## 4. Ports

The macro has the ports below. Logic levels are those of the 1.2 V rail.

| Port | Direction | Range | Function |
|---|---|---|---|
| VDDC | supply | 0.26 to 0.30 V, 0.28 V nominal | core rail, coil centre tap |
| VDD12 | supply | 1.08 to 1.32 V | bias, switches, buffers and sequencer |
| VSS | ground | 0 V | |
| IBIAS | input | 40 uA into the pin | replica reference from the chip's bias generator |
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
| Layout | not drawn |
| Extraction and extracted simulation | not done |
| DRC and LVS | not run, no layout |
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
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | review table and design notes |
