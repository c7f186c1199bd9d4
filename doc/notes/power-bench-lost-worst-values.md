# Power bench lost its worst-case values between runs

After the IBIAS pin readings were added, the power bench printed the worst total power and pin voltage but stopped with "&switch_worst: no such variable" for the switch drop and the delivered current, so the power row had no value. The two vectors were first set inside the loop over codes. ngspice creates a vector in the plot that is current at the time, and each `tran` opens a new plot, so a vector made after the first run is out of sight after the second. The vectors that the loop updates are now all created before the first run, where every later plot can see them. The bench then read 0.471 mW at tt (`signoff sim signoff/skavco.toml power --corner tt`).
