# First pass of the drawn buffer

Two faults of the schematic and two of the layout were met while the open-loop buffer, `buffer_core`, was brought to a clean DRC and an LVS match with `signoff run signoff/buffer.toml --only drc,lvs,pex`.

The neutralising MIM was a 1.14 um square, the kit's least MIM width, but that is 1.2996 um2 and the kit's least MIM area is 1.30 um2 (MIM.f). It is now 1.14 um by 1.15 um in the schematic and the layout, 1.31 um2, which adds 0.9% to its capacitance.

Both 118 kohm rhigh were 40 um straight in the schematic, too long for a cell about 22 um wide. Drawn folded by the kit's PCell, LVS read them as 42.5 um and 43.5 um long, because the kit's deck counts 1.18 um for each bend. The schematic now gives each as the PCell draws it, the feedback rhigh as 6.1 um in six segments and the disabled-bias rhigh as 4.405 um in eight. The kit's model counts 0.677 um for each bend, so their bodies stay at 39.99 um and 39.98 um, within 0.05% of the old resistance.

In the layout, the PMOS implant of neighbouring columns left gaps under 0.31 um (pSD.b), and the blocking layers of the two rhigh stood 0.2 um apart (EXTB.b, Sal.b). One implant box now covers the whole PMOS row, and the rhigh stand 0.6 um apart.

## Extraction

The drawn cell is 22.0 um by 16.68 um (366.96 um2), with 40.1 fF of wiring capacitance in all. The gate node carries 5.6 fF: 1.7 fF to VSS, most of it the coupling MIM's bottom plate, 0.9 fF to the tank, 0.6 fF to out1 and 0.5 fF to comp. Most of the 0.6 fF to out1 sits at the first inverter's own contacts beside its gate. A copy that took out1 round the joined gate poly instead of across it read 0.64 fF, and was not kept. The cross pin carries 1.1 fF, 0.3 fF of it to out1, which adds to the neutralising MIM, and fb 0.25 fF.

The buffer loop's phase margin on the extraction (`signoff sim signoff/skavco.toml bufloop --corner C --samples 0 -j 1`) against the schematic before this change:

| Corner | Schematic | Extracted | Unity gain, schematic | Unity gain, extracted |
|---|---|---|---|---|
| slow | 76.16 deg | 75.01 deg | 79.3 MHz | 76.2 MHz |
| tt | 82.33 deg | 82.33 deg | 133.5 MHz | 128.1 MHz |

The schematic with the two changes above reads the same within 0.01 deg.

The benches of the analog top still simulate the buffer's schematic. The models configuration lists the wrapper `buffer` among its blocks, and its file also defines `buffer_core`, so that definition stands in for the extraction. Without `buffer` in the list, the decks find no wrapper at all (ngspice: unknown subckt). Only the loop bench, which instantiates `buffer_core` itself, simulates the extraction.
