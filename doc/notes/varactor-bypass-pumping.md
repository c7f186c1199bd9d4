# Varactor gates pumped above the level by the release bypass

In the function bench at tt (whole macro, code 8, VTUNE 0.55 V) the varactor gates' period-averaged level sat about 20 mV below the level while the release bypass was closed and 60 to 72 mV above it once the bypass had opened. The feeds drain that offset with a time constant of about 4 us, so at READY the macro ran several MHz below the frequency it reaches later.

## 1. Cause

The release bypass opens 100 to 280 ns after release, and by then the tank already oscillates. Each bypass switch was tied straight to its varactor gate, so it carried the gate's full swing at 2.35 GHz while hold and close made their edges. A switch conducting over part of the cycle rectifies that swing, and the charge it leaves on the gate sets the offset. The pair's own bypass, which reaches its gate through 20 kohm with a 48 fF MIM on the switch side, leaves no such offset.

## 2. Fix

Each varactor bypass now reaches its gate the way the pair's does. The switch pair drives a node with a 48 fF MIM to VSS, and a 40 kohm rhigh (0.5 by 14.8 um) joins that node to the gate. The MIM leaves the switches about a thirtieth of the gate's swing. 40 kohm rather than the pair's 20 kohm halves the load that the branch puts on the tank, and with the gate's capacitance it still settles in about 12 ns, several time constants inside the shortest bypass. In the layout the rhigh and MIM of each side stand between the varactor's coupling MIM and its feed, and the Metal4 line from the switches now ends on the switch node instead of the gate.

The gate also loses the wiring of that line. Each varactor gate's wiring capacitance in the extraction falls from about 16.9 fF to 9.5 fF, and the band moves up by about 9 MHz at tt.

## 3. Runs

All runs below use the extracted core with `--samples 0`. The runs before the change used a copy of the unchanged tree and its extraction. The gate offsets come from a copy of the function bench, under build/, that also writes v(xdut.xanalog.xcore.xvar_gatep), xvar_gaten and xvar_vgb. Each is the gate's mean over one tank period (`measure.period_average`, period from `measure.frequency_hz` over 20 ns) minus the level's mean over the same period. The copy ran through `signoff sim signoff/skavco.toml func --corner tt --samples 0`, so its printed figures are the function bench's own.

The first table gives the gate offsets from the level in the function bench at tt, gatep over gaten, at times counted from the start of the run (release at 20 ns).

| Time | Before | After |
|---|---|---|
| 150 ns, bypass closed | -17.5 / -24.3 mV | -3.6 / -3.7 mV |
| 250 ns | +68.0 / +59.2 mV | +6.5 / +1.4 mV |
| 400 ns | +71.9 / +63.5 mV | +11.8 / +6.4 mV |
| 550 ns | +70.8 / +62.9 mV | +13.3 / +8.1 mV |

At 150 ns the level is still rising, and the 40 kohm path lags it by a few mV. The switch node steps about 8 mV on the p side and 1 mV on the n side as the bypass opens near 210 ns. The hold line on Metal4 runs beside the p side's line from the switches, 2.5 fF against 0.4 fF on the n side, which fits the difference between the two gates. Both gates then rise by another 7 mV until BUF_EN at 443 ns, with the tank's amplitude already settled. The run before the change shows the same rise of about 5 mV over the same time, so the new branch does not cause it. Its cause was not traced.

The next table gives the printed figures.

| Run, corner | Figure | Before | After |
|---|---|---|---|
| func, tt | f_tank_ghz | 2.3466 | 2.3627 |
| func, tt | bufen_ns, ready_ns, div_ratio | 422.92, 485.43, 0.50000 | 422.92, 485.42, 0.50000 |
| report, tt | f_code8_mid_ghz | 2.3628 | 2.3717 |
| wake, slow | t90_ns | 166.83 | 165.06 |
| wake, slow | final_amp_v | 0.531 | 0.5305 |
| wake, slow | freq_ghz | 2.1253 | 2.1259 |
| wake, slow | gate_settle_ns | 211.2 | 209.06 |
| startup, slow, -20 C | gm_ratio | 2.6251 | 2.6157 |
| startup, slow, 85 C | gm_ratio | 2.1756 | 2.165 |

At 85 C the worst code, 15, sees 4.7 uS more tank loss (780.6 against 775.9 uS), which is the new branch seen through the coupling MIM. The start-up bench's resonances moved from 2.1407 to 2.1461 GHz at code 15 and from 2.4625 to 2.4706 GHz at code 0.

## 4. Function bench against the report bench

The function bench reads below the report bench for a second reason that has nothing to do with the gates. It caps the step at 8 ps with reltol 1e-3, where the report bench caps it at 4 ps with reltol 1e-4. The deck that `signoff sim signoff/skavco.toml report --corner tt --samples 0` wrote was cut to its first run (code 8, VTUNE 0.55 V, 30 ns, read over 15 to 30 ns) and made to write the gates, and ngspice on it read 2.3717 GHz as it stands and 2.3637 GHz with the function bench's step and tolerance, 8.0 MHz lower. Over that window its gates sat 1.8 and 7.8 mV below the level after the change and 6.6 and 4.2 mV below it before.

Compared at the same step, the function bench now reads 1.0 MHz below the report bench at READY. Taking the same 8.0 MHz for the step before the change, it read 8.2 MHz below. The function bench's gates now sit on average 15 mV above the report bench's, against 72 mV before, and at VTUNE's gain of 121 to 130 MHz/V those offsets are worth about 2 and 9 MHz.

The report bench starts its gates at the level with the tank still, and under the swing their average sits 2 to 8 mV below it. Over that window its two gates sit 6.0 mV apart, against 2.4 mV before. Its start moves each gate by 0.8 of its tank node's offset, the share of the gate's capacitance that the bench takes for the coupling MIM, and the new MIM behind 40 kohm likely lowers that share. Neither bench runs for the feeds' 4 us, so the level at which the gates finally settle under the swing was not simulated.
