# Gate resistors at a tenth did not fail the phase-noise row

The planted fault that must move a figure of the model was first tried as the pair's gate resistors at a tenth of their value (rhigh drawn 5 um wide instead of 0.5 um in `layout/core.py` and `spice/pair.sp`, about 2 kohm). In a scratch copy, `signoff sim` of the model bench at slow moved the phase-noise estimate from -121.86 to -121.04 dBc/Hz, the loaded Q from 5.43 to 4.71 and the amplitude from 0.561 to 0.551 V. That run used the model's first noise factor, 1 + gamma of the pair alone. The estimate still met -118 dBc/Hz by about 3 dB, so the fault would not have been caught.

## Cause

Each coupling capacitor is about 1 pF, 66 ohm at the carrier, so a 2 kohm gate resistor still hangs behind a small reactance and adds only about 0.25 mS of differential loss to a tank whose loaded resistance is near 970 ohm. The gate swing is hardly reduced. The estimate falls with the loaded resistance alone, about 1 dB for this change.

## Fix

The fault was replaced by the coil's series loss entered per half as the whole coil's 14 ohm (`tests/faults/coil_half_loss_doubled.patch`), which halves the coil's Q. In a scratch copy at fast, the model bench then read -117.67 dBc/Hz against the limit of -118, with the loaded Q at 2.98 and the model's worst frequency error at 0.82%. The margin of that miss is only 0.33 dB at fast, so the fault stands on a deterministic but narrow figure.
