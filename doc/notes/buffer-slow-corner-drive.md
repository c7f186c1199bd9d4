# Buffer: first inverter too weak at the slow corner

At the slow corner (ss, 1.08 V, -20 C, tank peak 0.78 V, 2.45 GHz) the first sizes failed. A 1 um over 0.5 um first inverter let the TSPC load run at 817 MHz instead of 1.225 GHz. A 2 um over 0.8 um one with a 24 fF shunt MIM on the gate swung out1 only from 0.25 to 0.82 V, and the TSPC did not toggle.

The tank node rests at 0 V for half of each period, so the AC-coupled gate spends that half only about 0.25 V below its mean, and the feedback resistor pins the mean near half of VDD12. The slow-corner PMOS carries about 0.5 uA/um at 0.6 V source-gate voltage, so out1 could not rise in time. A wider PMOS raised the trip point and made it worse, and the shunt MIM cut the gate swing to about 0.63 of the tank swing.

The shunt MIM was removed and the first inverter was set to a PMOS-light 1.5:1 ratio (3 um over 2 um). The gate still peaks at 1.28 V at the fast corner. The output gate's 1.5:1 ratio offsets the slower out1 rise at the slow corner. The duty cycle is now 0.43 at fast, 0.46 at typical and 0.55 at slow.
