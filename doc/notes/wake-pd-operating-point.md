# Power-down operating point of the wake bench falls back to a transient

The wake bench sizes its kick and noise from an .ac and a .noise run with PD high. In 4 of the 20 mismatch samples at the slow corner (samples 2, 5, 8 and 19 of the sign-off run) the operating point of that state failed gmin and source stepping, and ngspice fell back to a transient operating point. In power-down the pair's common source sits between two off devices and the IBIAS pin between an off switch and the mirror, so both nodes are held only by leakage.

The fallback settled, and those samples gave the same tank as the others (1443 to 1446 ohm, 450.7 to 451.1 fF, noise sigma 0.3496 to 0.3501 uA), so their figures stand. The analog top holds no latch whose state the fallback could leave undecided; only the TSPC loads start in an arbitrary state, which the measurement does not read. If a later change makes the fallback fail, the run stops with an ngspice error and the row fails. A fallback that converges to a wrong state would not stop the run, so the wake bench now checks the state 0.1 ns before release against the power-down values: the bias node and both pair gates at VSS within 5 mV, both tank nodes at VDDC within 1 mV and the IBIAS pin at VDD12 within 20 mV. A run that misses prints an error and gives no figures, so the row fails at that run. At the typical corner the state read at most 0.04 mV from those values.
