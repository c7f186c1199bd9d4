# Peak fit overshoot at a clipped half sine

The cycle measurement fits a parabola through the highest (or lowest) sample and its two neighbours, so that a peak falling between time steps is not read low. On the drain of a class-D pair the trough is the flat stretch where the switch holds the node at ground, and the lowest sample often sits at the corner where the half sine meets that flat stretch. The parabola through such a corner bent below it, and the trough of an ideal half sine read about -5.5 mV instead of 0 V.

The fit is now applied only where the middle sample is strictly above (or below) both neighbours. A flat top or a corner is taken as sampled. The test on ideal class-D drains covers this case.
