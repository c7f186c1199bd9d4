# Repeated time points in the wake-up waveform

The first wake-up run at the typical corner failed in its post-processing with "time does not increase". ngspice had repeated the time point of the PD release (20 ns) eight times and the final one (650 ns) three times, as it does at breakpoints. The waveform reader refuses any time step that is not positive.

The testbench now resamples the saved vectors onto a uniform 4 ps grid with linearize before wrdata. The 4 ps grid is finer than the 8 ps maximum time step, so no detail of the 2.2 GHz carrier is lost (more than 100 points a period), and the cycle peak fit still works on the resampled record.
