# Tank noise source stalled in the wake-up testbench

The wake-up testbench injects the tank's thermal noise as a seeded, held gaussian current across the tank. In the first version this was a current source with a TRRANDOM waveform. At the typical corner its output stopped changing about 8 ns after PD release and stayed at one held value (about 0.5 uA) for the rest of the run. The differential tank voltage then fell from about 70 uV rms to below 1 nV by 50 ns, so the oscillator grew only from the release kick and from numerical noise.

The held values of a TRRANDOM source are advanced from its own chain of breakpoints. In the current source that chain is apparently lost when an accepted time point misses the expected multiple of the hold time, which the dense breakpoints around the release edge make likely. A standalone test of the same source on a resistor kept running but skipped about 3% of its updates.

The noise is now drawn by a TRRANDOM voltage source that drives a 1 uA/V transconductance across the tank. Its value changes every 40 ps to the end of the run, with a standard deviation within 1% of the one set.
