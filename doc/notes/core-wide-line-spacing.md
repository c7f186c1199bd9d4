# Wide-line spacings on the drawn core's Metal3 and Metal5

A run of the kit's rules on the drawn core found 46 Metal3 spacings of 0.21 um between lines wider than 0.39 um that ran side by side for more than 1 um, against the 0.24 um of rule M3.e, and one Metal5 spacing of 0.5 um between plates wider than 10 um that ran side by side for 26 um, against the 0.6 um of rule M5.f. `signoff run signoff/core.toml` passed that core.

## Cause

The layout held only the 0.21 um minimum space of Metal2 to Metal5 between lines that were both wide:

- the pair's drain-row pads, 3.08 um of Metal3, stood 0.21 um from the 0.8 um common-source straps between them (40 places);
- bit 3's array row kept its Metal3 0.21 um from the substrate spine, the VDDC rail and the bias track that cross it (6 places);
- the release delay's MIM stood 0.5 um from the TANKP coupling MIM, and both lower plates are Metal5.

The kit's KLayout deck, as the sign-off runs it, reports Mn.e and Mn.f where a wide line lies beside a narrower one but not between two wide lines: on test layouts of two boxes, a 1 um and a 0.3 um Metal3 line 0.22 um apart were reported, while two 1 um lines 0.22 um apart, and two 12 um Metal5 plates 0.5 um apart, passed.

## Fix

The drain-row pads stand 0.65 um from each strap's axis, 0.25 um clear; the array rows' Metal3 keeps 0.25 um from the tracks that cross them; the release delay's MIM moved 0.15 um left, 0.65 um clear. No device, size or net changed. The extraction's wiring capacitance fell from 949.95 to 945.82 fF, and `make wiring` moved by 0.1 uS at code 15.

A KLayout script outside the project, which checks every pair of lines closer than the rule where either edge lies on a wide part, counted the same 46 and 1 before the fix and none after, on Metal1 to Metal5 of the core and of the buffer. CI does not run that check, so a later break of these two rules between two wide lines would pass the sign-off; the same deck, run on the analog floorplan, reports TopMetal1 spacings there (open item analog_floorplan).
