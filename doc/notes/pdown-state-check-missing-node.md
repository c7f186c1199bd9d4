# Power-down state check passed with a missing node

The pdown bench checks that the sequencer's latch, flops and outputs stay low for the whole transient, because an operating point from ngspice's transient fallback could leave them undecided. In a copy of the deck with one node name misspelt, ngspice printed an error for `vecmax` of the missing vector and went on, the level kept the value of the node before it, and the bench printed its current as if the state had been read.

Each node's level is now set to the VDD12 rail before `vecmax` is read, so a node that is missing from the flow's netlist leaves the level at the rail and stops the run with an error. The same misspelt copy then stopped as intended. On the present netlist the state nodes read about 5 uV at the fast corner.
