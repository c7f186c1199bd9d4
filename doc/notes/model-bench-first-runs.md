# Failures met while building the model bench

Three faults of the model bench were met in its first runs. Each is mended in the bench, and the unit tests of the model hold the two reading faults.

## Test source reset to zero

The tank deck sets the differential test source's AC value with `alter` and reruns .ac after `reset` for each VTUNE point. `reset` reloads the circuit, so the source fell back to its AC value of 0 and the bench stopped on a zero impedance at the first point of the sweep. The sweep now sets the source again after each `reset`.

## Sweep point overwrote code 8

The VTUNE sweep at code 8 passes through 0.55 V, the point at which the codes' own .ac runs are taken. The reader kept the last line for each code, so the sweep's point at 0.55 V replaced code 8's conductance and capacitance. In the real output both lines are the same operating point and agree, but a synthetic output with different values showed the fault (`tests/test_model.py`). The reader now keeps the first line of each code.

## Core current over part of a period

The one transient at code 8 first ran for 60 ns and averaged the core current over its last 15 ns, about 36.5 periods. In the record's runs that average differed by 1.4% between the halves of the window at fast (0.42% at tt, 0.16% at slow), so a check of the current's settling was added and the run lengthened to 120 ns. The check then failed at 120 ns too, by 1.6% at fast, while the swing and the frequency were flat. The cause is the averaging window, not the circuit: within each period the core current swings from -0.33 to 1.73 mA about its 0.71 mA mean at fast, so a window that ends part of the way through a period is off by up to about 1.5% over 18 periods. The core current is now averaged between the first and last rising zero crossings in the window, and the settling check compares two halves of whole periods, within 0.5%. On the 120 ns records the core power then reads 0.1929, 0.1720 and 0.2153 mW at tt, slow and fast, against 0.1915, 0.1709 and 0.2150 mW from the 60 ns runs' window, and the check passes at every corner. The 120 ns run is kept, since the settling of the 60 ns run was never checked over whole periods.
