# Matching MIM beside the coupling MIM

When the buffer was redrawn for its wider first inverter, the matching MIM first sat in the MIM band right beside the coupling MIM, its bottom plate 0.22 um from the coupling MIM's, with its top plate tabbed onto a Metal5 tongue of the gate along its upper edge. The extraction read 1.53 fF between gate and comp, against 0.47 fF in the drawing before, and 7.43 fF of wiring on the gate against 5.64 fF.

The two bottom plates, comp and the gate, faced each other along 3.65 um at little more than the least Metal5 space, and the tongue ran along the matching MIM's upper edge. Lifting the tongue 0.5 um cut the coupling only to 1.25 fF. A capacitance between gate and comp stands in parallel with the matching MIM, so it adds to the 9 fF that the disabled buffer switches onto the gate.

The matching MIM now stands under its switch, 2.1 um from the coupling MIM, and its top plate reaches sideways to a short Metal5 strip of the gate, with the tab 1.64 um from the coupling MIM's top plate (TM1.b). comp rises straight to the switch's drain. The NOR header's hold MIM moved to the left end of the band, away from the gate's TopMetal1. The extraction reads 0.48 fF between gate and comp and 6.23 fF of wiring on the gate.
