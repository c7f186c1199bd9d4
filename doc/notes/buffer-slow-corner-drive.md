# Buffer: first inverter too weak at the slow corner

At the slow corner (ss, 1.08 V, -20 C, tank peak 0.78 V, 2.45 GHz) the first sizes failed. A 1 um over 0.5 um first inverter let the TSPC load run at 817 MHz instead of 1.225 GHz. A 2 um over 0.8 um one with a 24 fF shunt MIM on the gate swung out1 only from 0.25 to 0.82 V, and the TSPC did not toggle.

The tank node rests at 0 V for half of each period, so the AC-coupled gate spends that half only about 0.25 V below its mean, and the feedback resistor pins the mean near half of VDD12. The slow-corner PMOS carries about 0.5 uA/um at 0.6 V source-gate voltage, so out1 could not rise in time. A wider PMOS raised the trip point and made it worse, and the shunt MIM cut the gate swing to about 0.63 of the tank swing.

The shunt MIM was removed and the first inverter was set to a PMOS-light 1.5:1 ratio (3 um over 2 um). The figures first quoted for it came from the half-sine drive of the buffer check bench, whose peaks of 0.78 to 1.05 V exceed the 0.60 to 0.68 V that the real core gives. That drive put the gate's peak at 1.28 V and the duty cycle at 0.43 at fast, while the real tank gave 0.483 at fast. With the real core, coil and divider load, the present buffer's gate peaks at 0.96 V at fast, and the tune runs read a duty cycle between 0.466 and 0.473 at slow, 0.478 and 0.479 at typical, and 0.474 and 0.482 at fast, over every code at both tuning ends.
