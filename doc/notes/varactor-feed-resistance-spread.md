# Varactor gate feeds spread over three decades of resistance

The first cut of the rebuilt varactor bias fed each gate, and filtered the shared level, through a narrow PMOS in weak inversion whose gate sat on the pair's bias node. An operating point of the schematic core at each corner (ngspice with the kit's corner libraries, rails and temperatures as the sign-off's corners set them, code 0, VTUNE 0.45 V) read a feed conductance of 41 nS at fast, 2.2 nS at tt and 59 pS at slow, that is 24 Mohm to 17 Gohm.

## Cause

The feed's source sits on the level, 0.64 to 0.82 V, and its gate on the pair's bias node, 0.36 to 0.54 V. Both are NMOS gate voltages at different current densities, so their difference does not follow the PMOS threshold that sets the feed's current, and the feed's gate drive moved by several Ut between corners. At slow the gates then hung on 17 Gohm, where leakage of a few pA moves them by tens of mV.

## Fix

A wide diode of the feeds' own kind now sets their gate. Its source sits on the level and a sink mirrored from the pair's bias node draws about 90 nA through it, so each feed, at zero Vds, conducts 1/160 of that current over Ut. The same operating points read 28.0 Mohm at fast, 31.3 Mohm at tt and 35.0 Mohm at slow. With 0.3 um by 12 um feeds the gate carries 9.2 nV/sqrt(Hz) at 2.5 MHz at fast, code 0 and VTUNE 0.42 V, of which about 1.6 nV/sqrt(Hz) is shared by the two gates (.noise of the same deck). The level's own filter was dropped, because the feeds filter the level on each gate. On the extracted core, `signoff sim signoff/skavco.toml noise --corner fast` reads -131.57 dBc/Hz for the gates' own noise and -146.81 dBc/Hz for the shared level, at code 0 and VTUNE 0.50 V.
