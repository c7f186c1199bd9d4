# Varactor gates left far from the level after release

In the first cut a release bypass shorted the level filter and both feeds for a time after PD fell. A transient of the schematic core from power-down at fast (code 15, VTUNE 0.45 V, 1.5 us) showed the bypass opening 88 ns after release, while the level was still rising. The filtered level then stayed at 0.32 V and the gates at 0.29 V for the rest of the run, against a level of 0.63 V. At slow the gates sat 130 mV below the level when the bypass opened.

## Cause

A feed in weak inversion is a resistance only within a few Ut of zero Vds. Beyond that it passes about 1 nA, so a node left 0.3 V off charges at about 1 mV/us. Two things left the nodes off at opening. The level current comes from a PMOS mirror whose gate area the 2.3 uA sink at fast swung only in about 100 ns, and the bypass NMOS took its gate from the slowly falling delay node, so it had nearly stopped conducting before the inverter switched.

## Fix

The level is no longer filtered on its own, and each bypass ties its gate straight to the level, around the feed and its 100 kohm. A second inverter drives the bypass NMOS at full swing until it opens, and the mirror was shortened to 1 um so that its gate swings within the window. The same transients now read the gate 2.2 mV below the level after opening at fast (opening 103 ns after release) and 0.5 mV at slow (281 ns). The remaining offset settles through the feed with about 7 us. On the extracted core, `signoff sim signoff/skavco.toml wake --corner slow --samples 0` reads a t90 of 140.64 ns and 0.5399 V of final amplitude.
