# Power-down operating point of the wake bench falls back to a transient

The wake bench sizes its kick and noise from an .ac and a .noise run with PD high. In 4 of the 20 mismatch samples at the slow corner (samples 2, 5, 8 and 19 of the sign-off run) the operating point of that state failed gmin and source stepping, and ngspice fell back to a transient operating point. In power-down the pair's common source sits between two off devices and the IBIAS pin between an off switch and the mirror, so both nodes are held only by leakage.

The fallback settled, and those samples gave the same tank as the others (1443 to 1446 ohm, 450.7 to 451.1 fF, noise sigma 0.3496 to 0.3501 uA), so their figures stand. The analog top holds no latch whose state the fallback could leave undecided; only the TSPC loads start in an arbitrary state, which the measurement does not read. If a later change makes the fallback fail, the run stops with an ngspice error and the row fails.
