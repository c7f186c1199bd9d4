# Footer and buffer stress at the fast, cold, high-supply crossing

The crossings run (ff, -20 C, VDDC 0.30 V, VDD12 1.32 V, best-case passives) missed two of the project's stress goals, which hold every thin-oxide device other than the pair at 1.32 V. Every other stress figure stayed at or below 1.05 V there.

The footer's gate peaked 1.3204 V from its source, 0.4 mV above the goal. Its gate is driven to the VDD12 rail, which is itself 1.32 V at this crossing, so any coupling onto the gate exceeds the goal. At the fast corner of the sign-off (85 C) the same figure read 1.3199 V. The cold crossing adds the fraction of a millivolt, which confirms that the goal is met only by the rail's own margin there.

The buffers peaked 1.3713 V between CKP and VDD12, which puts CKP about 51 mV below VSS. At the other crossings the same figure read 1.14 to 1.30 V. The undershoot most likely comes from the divider's input coupling back onto the output through its gate overlap on the falling edge, which is fastest at this crossing.

Neither miss is mended yet. The footer needs its gate held a few millivolts below VDD12, or its goal counted after extraction as the review of the first working macro asks. The buffer's output undershoot needs a slower output edge or a smaller coupling from the divider's input, to be shown at this crossing.
