# Tuning gain at code 0 falls off above 0.7 V of VTUNE

The tune bench on the extracted core (`signoff sim signoff/skavco.toml tune --corner slow` and `--corner fast`) reads, at code 0, a tuning gain of 224 MHz/V between 0.4 and 0.5 V at slow and 212 MHz/V between 0.3 and 0.4 V at fast, but only 1.3 and 2.2 MHz/V between 0.8 and 0.9 V. The ratio of the highest to the lowest gain is 169 at slow and 95 at fast, against an aim of 5.

## Cause

Each varactor has one C-V step, set by its gate level near 0.40 to 0.43 V of VTUNE at every corner. The gate's swing with the tank spreads the step over about 0.5 V, so the gain stays within a factor of 3 of its peak from 0.2 to 0.65 V and then falls. Above about 0.75 V the channel under the gate is empty over the whole cycle, and the capacitance no longer changes.

## Status

Not fixed. A flat gain over 0.2 to 0.9 V needs part of the varactor on a second level about 0.3 V higher. At slow that level would sit near 1.1 V, above the 1.08 V rail, and the mirror that feeds the level already limits VDD12 pushing at slow with 0.25 V of headroom. The band, the overlap of adjacent codes and VDD12 pushing are met with the single step.
