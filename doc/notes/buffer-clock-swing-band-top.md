# Buffer: clock swing too small at the top of the band

The NOR of out1 and the inverted enable drove CKP directly, through a 1.5 um PMOS in series with its 3 um header. At the slow corner with the real tank, codes 0 to 3 at a VTUNE of 0.9 V put the tank near 2.62 GHz, and CKP then rose only to about 0.83 V of the 1.08 V rail. The divider did not divide, and the lowest divide ratio of the tune run read 0.117.

The NOR now drives only a 1.5 um over 1 um inverter, and a 4 um over 2.5 um inverter drives CKP and the divider. The clock swings from rail to rail at every code and corner, the divide ratio reads 0.5000 from slow to fast at both tuning ends, and the duty cycle stays between 0.47 and 0.48.
