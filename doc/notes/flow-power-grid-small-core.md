# Power grid did not fit the sequencer's first core

The first run of the sequencer through the OpenROAD flow stopped at the power grid with PDN-0185. At 30% utilization the 582 um2 of cells gave a core 43.2 um wide, and the platform's grid, a TopMetal ring with TopMetal1 stripes at 13.6 um offset and 75.6 um pitch, needs more width than that.

The flow now places the block at 15% utilization, a core near 60 um wide, and the grid, placement and routing complete. The block is small enough that the lower density costs nothing in routing, which ends clean after two detailed-route iterations.
