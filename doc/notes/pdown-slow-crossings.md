# Power-down current too small to judge at the slow crossings

At the slow and cold crossing (ss, -20 C, 0.26 V, VDD12 1.08 V, worst-case passives) the pdown bench printed idd_ua = -6.0e-05, a total of -60 pA, with -34 pA from VDDC, -29 pA from VDD12 and +2 pA into the IBIAS pin. signoff takes a figure that lies several decades below its limit, or meets a lone maximum only by being negative, as one printed without its unit prefix, so the power-down row read as not measured there. The same happened at ss with best-case passives, 0.28 V and 27 C, where the bench read a plausible +254 pA.

The leakage at -20 C is a few tens of picoamperes, and the bench averages each supply current over seven REFCLK periods, in which the pin cells' charging currents are larger by orders of magnitude and cancel only to within that size. The sign of the reading is therefore noise, and the macro meets the 1 uA limit by more than four decades at that crossing. The row of the specification is set at the fast corner, where the first cut read 0.294 uA and the sign is sound.

The reading is not fixed yet. On the design with the 15 um replica the slow and cold crossing read +58 pA with the bench's 100 ps maximum step. Copies of the bench at the same crossing (`signoff sim` on a copy of crossings/skavco-crossings.toml with the copies added) read +101 pA with a 10 ps maximum step, and +171 pA with REFCLK held low, where only the leakage is left. The reading thus moves with the step, which confirms that the residue comes from integrating the pin cells' edge currents, and a 10 ps step still leaves about 70 pA of it. A charge meter (each supply current copied into a capacitor that the simulator integrates with the circuit's own formula) was tried and dropped: the 1 Tohm shunt that the benches put on every node discharges the meter, and with its own 1 Mohm load its readings did not agree with either figure. The row stays judged at the fast corner; at the two ss crossings it reads as not measured, and the pending list says so.

## With the sequencer's cells

Once the flow's cell netlist of the sequencer entered the pdown bench, the five crossings were run again for this bench alone (`signoff sim crossings/skavco-crossings.toml pdown --corner slow_cold,fast_hot_low,fast_cold_high,slow_fast_passives,fast_slow_passives`). It read 0.524 uA at fast_hot_low, 0.022 uA at fast_cold_high, 1.6 nA at slow_fast_passives and 0.071 uA at fast_slow_passives. At slow_cold, which equals the sign-off's slow corner, the operating point failed in every ngspice method (gmin stepping, source stepping and the transient fallback), so the bench gave no value there. The power-down row is judged at the fast corner alone, where the bench converges. Adding gminsteps or gmin options to a copy of the deck stopped ngspice with "incomplete or empty netlist" before any analysis, so that route was not pursued; the failure is listed as open.
