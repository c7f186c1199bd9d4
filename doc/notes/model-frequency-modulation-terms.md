# Phase noise over -118 dBc/Hz with the frequency-modulation terms

The model's first estimate held only the Leeson term, from .noise at the carrier, and read -119.6 dBc/Hz at fast. With the frequency-modulation terms of the model (doc "skavco frequency and phase-noise model", section 1.4) the noise bench at fast (`signoff sim signoff/skavco.toml noise --corner fast`) reads -115.70 dBc/Hz at code 0 and VTUNE = 0.70 V, against the specification's -118.

## Cause

Each varactor gate hangs on its own 100 kohm feed from a divider level with 100 fF. At 2.5 MHz each gate carries 45.6 nV/sqrt(Hz), of which about 37 nV/sqrt(Hz) is its own and about 27 nV/sqrt(Hz) is shared with the other gate, and near the steepest VTUNE each gate moves the frequency by about 54 MHz/V. The gates' own noise gives -121.98 dBc/Hz and the shared level -121.82 dBc/Hz. The pair's gate bias adds -125.65 dBc/Hz. Together with the Leeson term of -119.48 dBc/Hz the total is 3.8 dB above the Leeson term alone.

At VTUNE = 0.55 V the same run reads -117.17 dBc/Hz at code 0, 1.5 dB below the worst point, because the model's tuning gain at code 0 rises from about 90 MHz/V there to its peak of about 119 MHz/V near 0.7 V.

## Fix

The row is now judged at the worst code and the worst VTUNE from 0.2 to 0.9 V. The varactor bias is rebuilt as the architecture's section on frequency noise from the bias networks lays out: a shared level from a replica-derived level filtered by a large MIM, and feeds of several megohm bypassed for about 100 ns after release. The model's node names stay the same, so the bench judges the rebuilt bias unchanged.

## A deck word filled twice

The first run of the hold deck stopped on an unfilled word. The deck's words are filled longest first, and the generated runs, filled as HOLD_RUNS, carried the word FREQUENCY, whose name is as long and was filled before it. The generated runs now carry the frequency's value.
