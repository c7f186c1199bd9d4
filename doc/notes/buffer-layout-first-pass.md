# First pass of the drawn buffer

Two faults of the schematic and two of the layout were met while the open-loop buffer, `buffer_core`, was brought to a clean DRC and an LVS match with `signoff run signoff/buffer.toml --only drc,lvs,pex`.

The neutralising MIM was a 1.14 um square, the kit's least MIM width, but that is 1.2996 um2 and the kit's least MIM area is 1.30 um2 (MIM.f). It became 1.14 um by 1.15 um in the schematic and the layout, 1.31 um2, which added 0.9% to its capacitance, and has since grown to a 1.9 um square with the first inverter (note on the buffers stopping the divider on their drawn wiring).

Both 118 kohm rhigh were 40 um straight in the schematic, too long for a cell about 22 um wide. Drawn folded by the kit's PCell, LVS read them as 42.5 um and 43.5 um long, because the kit's deck counts 1.18 um for each bend. The schematic now gives each as the PCell draws it, the feedback rhigh as 6.1 um in six segments and the disabled-bias rhigh as 4.405 um in eight. The kit's model counts 0.677 um for each bend, so their bodies stay at 39.99 um and 39.98 um, within 0.05% of the old resistance.

In the layout, the PMOS implant of neighbouring columns left gaps under 0.31 um (pSD.b), and the blocking layers of the two rhigh stood 0.2 um apart (EXTB.b, Sal.b). One implant box now covers the whole PMOS row, and the rhigh stand 0.6 um apart.

## Extraction

The drawn cell is 23.93 um by 16.68 um (399.15 um2), with 45.2 fF of wiring capacitance in all (after the NOR and neutralising MIM reached their present sizes). The first inverter and its header are drawn in four fingers each, since two would not fit between the VDD12 rail and the gap, and the cell grew 1.93 um to the left for them. The NOR stands beside the first inverter with its input 1.1 um from the nearer drain, and the neutralising MIM sits over the first inverter's NMOS, so no out1 run is longer than the 1.8 um to the feedback rhigh. The gate contact is on the other side, next to the tie switch and the gate pin.

The gate node carries 6.23 fF: 2.05 fF to VSS, most of it the coupling MIM's bottom plate, 1.03 fF to the tank, 0.70 fF to VDD12, 0.54 fF to tie, 0.51 fF to out1 and 0.48 fF to comp. out1 carries 4.78 fF. Of that, 1.38 fF to head and 0.97 fF to foot lie mostly between the first inverter's own drain and source strips, 0.83 fF goes to VSS, 0.51 fF to the gate and 0.35 fF to cross, which adds to the neutralising MIM. The cross pin carries 1.20 fF and fb 0.25 fF. The drawing with devices half as wide read 5.64 fF on the gate and 4.77 fF on out1.

The buffer loop's phase margin on the extraction (`signoff sim signoff/skavco.toml bufloop --corner C --samples 0 -j 1`), and on the schematic from a copy of the configuration without the cell's layout:

| Corner | Schematic | Extracted | Unity gain, schematic | Unity gain, extracted |
|---|---|---|---|---|
| slow | 85.07 deg | 83.12 deg | 69.1 MHz | 71.3 MHz |
| tt | 90.30 deg | 91.56 deg | 98.9 MHz | 98.5 MHz |

## Pins

The right edge is the tank's axis. The cell grew to the left, so the pins on the right edge keep their heights and en and out keep their distances from the axis. Only the left edge, with the tank pin, moved. Places are in um from the cell's lower left corner.

| Pin | Layer | Place |
|---|---|---|
| tank | TopMetal2 | left edge, y 1.0 to 3.0 |
| vdd12 | Metal1, Metal2 | full width, y 7.3 to 8.2 |
| vss | Metal1, Metal2 | full width, y 15.9 to 16.6 |
| fb | Metal2 | right edge, y 11.63 to 12.03 |
| gate | Metal3 | right edge, y 12.35 to 12.65 |
| cross | Metal4 | right edge, y 14.15 to 14.45 |
| en | Metal3 | top edge, x 2.43 to 2.73 |
| out | Metal4 | top edge, x 6.69 to 6.99 |

The analog top places `buffer_core` directly, with each buffer's gate joined to its fb pin and its cross pin to the other buffer's gate, and the models configuration gives the cell's merged extraction. Every bench that holds the analog top therefore simulates the extraction, as the loop bench does.
