# Buffer: tank load changed with BUF_EN

At typical the enabled buffer loaded its tank node with 9.6 fF and the disabled one with 5.7 fF, read from the fundamental of the input current with a half-sine drive at 2.23 GHz. The enabled gate capacitance includes the Miller multiplication of the first inverter's gain, which vanishes when it is disabled. A MIM from the gate to a PMOS switch, which ties it to VDD12 only while BUF_EN is low, restores the load.

The half-sine drive overstated how well this works. With the real core and coil, the first buffer with a 5.4 fF MIM stepped the tank by -1.4, +2.1 and -3.2 MHz at typical, slow and fast when BUF_EN rose. The Miller part follows the inverter's gain, which is lowest at the slow corner, while the MIM stays fixed, so no single MIM value cancels the step at every corner.

The present buffer holds its gate at the core rail while disabled and cuts the first inverter on both sides, which changes the disabled load again. The stress bench raises BUF_EN at code 0 with VTUNE at 0.2 V. There, in a scratch deck with the same stimulus, a 5.4 fF MIM gave steps of +4.7, +0.6 and -2.6 MHz at slow, typical and fast with a 4 um footer. A 4.5 fF MIM centres the slow and fast steps. The stress bench with the present buffer reads -3.56 MHz at fast on the schematic core, and +3.19 MHz at slow and -0.65 MHz at typical on the extracted core.
