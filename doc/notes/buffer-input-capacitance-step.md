# Buffer: tank load changed with BUF_EN

At typical the enabled buffer loaded its tank node with 9.6 fF and the disabled one with 5.7 fF (fundamental of the input current at 2.23 GHz). The step of about 4 fF would move the tank frequency by about 0.3 %, near 7 MHz, when BUF_EN rises.

The enabled gate capacitance includes the Miller multiplication of the first inverter's gain, which vanishes when it is disabled. A 5.4 fF MIM from the gate to a PMOS switch, which ties it to VDD12 only while BUF_EN is low, now restores the load. The two states agree within 0.2 fF at typical. At the slow corner the disabled buffer is 1.8 fF heavier and at the fast corner 1.0 fF lighter, because the Miller part changes with the corner and the MIM does not.
