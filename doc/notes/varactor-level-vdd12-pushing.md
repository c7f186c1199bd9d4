# VDD12 pushing through the varactor level

With the level taken from a thin-oxide diode 0.3 V into inversion, `signoff sim signoff/skavco.toml report --corner slow --schematic` read a VDD12 pushing of 20.46 MHz/V at code 8 and mid-tune, against the row's 10 MHz/V. The tuning gain there was 181.8 MHz/V.

## Cause

At slow the level sits at 0.81 V on a 1.08 V rail, so the PMOS mirror that feeds it keeps only 0.25 V and its current moves with VDD12. A DC sweep of VDD12 by 0.1 V at slow found the mirror's output current moving 46 percent per volt with the pair's bias node held fixed, 20 of it from the sink's drain following VDD12 and the rest from the mirror's own output. The bench's IBIAS source adds a little through the bias node. A diode in strong inversion turns that into 126 mV/V of level, and the level moves the frequency as VTUNE does.

## Fix

The level is now a wide thick-oxide diode near weak inversion, whose voltage moves only about 60 mV per decade of current. Its threshold stands 0.25 to 0.28 V above the pair's bias node at all three corners, so the C-V step stays between 0.40 and 0.43 V of VTUNE. The mirror now carries four times the sink instead of six, which keeps it further from triode at slow. The same sweep reads 35 mV/V of level at slow, 19 mV/V at tt and 14 mV/V at fast. Mirror lengths of 2 um or a self-cascode did not help, because at slow the headroom, not the length, limits the mirror.

On the extracted core, `signoff sim signoff/skavco.toml report` reads 5.87 MHz/V at slow and 6.58 MHz/V at fast, but 10.69 MHz/V at tt, where the tuning gain at mid-tune is 128.2 MHz/V. The level's 19 mV/V accounts for only about 2.4 MHz/V of that, so most of the tt figure comes from elsewhere in the macro, and the row is still missed at tt.
