# Wake-up time read as zero across a stretch without crossings

The envelope has one point per cycle between rising zero crossings. A record whose differential voltage stayed at zero, or held an offset larger than its swing, between release and the start of oscillation had no envelope point below 90% after release. The first version then reported a wake-up time of zero, which would pass any die whose oscillation started late from such a state.

When no cycle after release is below the threshold, the time of the first cycle is now taken. When the last cycle below the threshold and the next one are more than 1.5 periods apart, the later cycle's time is taken instead of interpolating across the gap. Both answers err late by at most about one period. Tests with an offset stretch and with a silent stretch before the carrier cover the two cases.
