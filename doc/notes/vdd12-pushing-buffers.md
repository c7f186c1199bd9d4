# VDD12 pushing at tt set by the clock buffers

The report bench on the extracted core with the rebuilt varactor bias (`signoff sim signoff/skavco.toml report --corner tt`) read 10.69 MHz/V of VDD12 pushing at code 8 and VTUNE 0.55 V, against the project's limit of 10 MHz/V, with 5.87 and 6.58 MHz/V at slow and fast. The varactor's level moves only about 2.4 MHz/V of it.

Two copies of the rail steps of that deck, run with ngspice at tt, split it. With the two buffers on a fixed 1.2 V supply and everything else on the stepped rail, the tank moved +2.06 MHz/V. With the CODE and BUF_EN inputs held at 1.2 V and the buffers on the stepped rail, it moved -10.69 MHz/V, the same as the whole deck. The buffers therefore push the tank by about -12.7 MHz/V. The first inverter of each buffer hangs on the tank through its 50 fF coupling MIM, and its input capacitance, which carries the inverter's Miller gain, grows with VDD12.

## Fix

The charge that each first inverter's gate-drain capacitance draws from its gate is that capacitance times the gate's swing plus out1's, and out1 swings from rail to rail, so it grows with VDD12. The other buffer's out1 swings by the same amount with the same delay, in antiphase to its own gate and so in phase with this gate. A MIM from the other buffer's out1 to this gate returns that charge (cross-coupled neutralisation, as in a differential amplifier), and since both out1 nodes have the same delay it cancels at every corner.

Copies of the report bench's two VDD12 steps (code 8, VTUNE 0.55 V), run with ngspice on the decks of the clean-clone sign-off run, read the pushing below.

| Buffer | tt | slow | fast |
|---|---|---|---|
| as it was | -11.65 | -7.83 | -7.04 |
| 2 fF MIM from the buffer's own NOR output, in phase with its gate | +5.14 | -26.88 | +0.81 |
| 2 fF MIM from the other buffer's out1 | -1.94 | +1.03 | -2.36 |
| the same, first inverter 4 um over 2.67 um | -5.57 | -1.98 | -4.18 |

All figures are in MHz/V. The NOR output lags the gate by two gate delays, and at slow that delay made its neutralisation push the other way. The cross-coupled MIM alone, with the first inverter at 3 um over 2 um, stopped the divider at the band's top at slow: at code 0 and VTUNE 0.2 V, the buffer's output rose only to 0.80 V of the 1.08 V rail, because the MIM adds about 2 fF to out1. A NOR of 1 um over 0.67 um made it worse. The first inverter was made 4 um over 2.67 um, which restores the drive, and the MIM stays at the kit's minimum (1.14 um square, about 2 fF). A 4.5 um over 3 um inverter gave -7.14 MHz/V at tt with a little more drive.

The bench runs of the buffer as it now is (`signoff sim signoff/skavco.toml BENCH --corner tt,slow,fast --samples 0`, extracted core) read:

| Bench | Figure | Before | After |
|---|---|---|---|
| report, tt, slow, fast | vdd12_pushing_mhz_per_v | -11.65, -7.83, -7.04 | -5.57, -1.98, -4.18 |
| report, tt | total_mw | 0.6416 | 0.6648 |
| tune, slow | fmax_ghz | 2.54458 | 2.54040 |
| tune, slow | duty_min, duty_max | 0.4370, 0.4585 | 0.3909, 0.4514 |
| tune, slow | div_ratio_min, div_ratio_max | 0.49999, 0.50001 | 0.49996, 0.49999 |
| bufloop, tt, slow, fast | pm_deg | 73.7, 73.3, 78.1 | 78.3, 75.2, 81.9 |
| stress, tt, slow, fast | enable_step_mhz | -0.59, 3.27, -3.55 | 1.74, 4.02, -0.74 |
| stress, fast | vgs_buffer_v | 1.3753 | 1.3753 |

The least duty cycle at slow, at code 0 and VTUNE 0.9 V, fell from 0.437 to 0.391, and the divider still divides by two at every code there. The stability bench now holds the other buffer as well, closed, with the two MIMs between them.

That netlist joined each out1 to the other buffer's MIM by an ideal wire. Each MIM now sits beside its own out1, and the analog top holds 5 fF on each gate for the wire between the buffers. The first inverter is 5 um over 3.33 um, and VDD12 pushing reads 7.98, 4.43 and 5.00 MHz/V at tt, slow and fast (see the note on buffer drive at the band's top at slow with the wire between the buffers).

## With the buffers drawn

On its drawn wiring the buffer needed a first inverter of 10 um over 6.67 um to drive the divider at the band's top at slow, which doubles the charge to neutralise. The MIM is now 1.9 um square, and the report bench (`signoff sim signoff/skavco.toml report --corner C --samples 0`, drawn core and buffers) reads 8.13, 0.53 and 5.82 MHz/V at tt, slow and fast. A larger MIM would cancel more but loads out1 until the divider stops (note on the buffers stopping the divider on their drawn wiring).
