# Start-up margin measured at the core's tank ports

The first start-up bench repeated the core's instances so that it could place zero-volt probes in the pair's tank connections. It took the pair's current over the tank voltage as the active admittance and everything else on the tank as its loss. Once the core is drawn, the extracted netlist replaces the core as a whole, so that bench would still have judged the schematic.

The bench now instantiates the analog top unchanged, with the coil, both buffers and their TSPC loads, and drives its 1 A differential test current into the core's tank ports. Each code is run twice with PD low, once biased and once with the bench's IBIAS reference set to zero, so that only the pair's bias changes. The coil, the buffers and the rest of the core load both runs alike. The active conductance is the unbiased real part less the biased one, and the tank loss is the unbiased real part, both read at the frequency where the biased tank's susceptance crosses zero. The idle current is half the VDDC supply current in the biased operating point, which equals the old probe's reading to the last digit (355.7 uA at -20 C and 360.0 uA at 85 C).

The two benches were run side by side on the committed schematic of commit 2dc7352, at the slow corner with `--at temp=-20,85`, under a scratch configuration that includes the sign-off configuration. Their ratios are compared below.

| Temperature | Code | Old ratio | New ratio | Change |
|---|---|---|---|---|
| -20 C | 0 | 5.768 | 5.635 | -2.3% |
| -20 C | 15 | 3.836 | 3.785 | -1.3% |
| 85 C | 0 | 4.770 | 4.637 | -2.8% |
| 85 C | 15 | 3.213 | 3.161 | -1.6% |

The new figure reads 1 to 3% lower, and the worst code stays code 15 at both temperatures. The difference is the pair's own loss with its gates at rest (the gate resistors through the coupling caps and the drain junctions, 13 uS at -20 C and 17 uS at 85 C at code 15). The old bench subtracted that loss from the active conductance, while the new one adds it to the tank loss and to the active conductance alike, which lowers a ratio above 1. With IBIAS cut, the bias node drifts only to 27 mV at 85 C and 102 mV at -20 C, so the pair is far below threshold in the unbiased run.

The planted fault that draws the replica at the full width of a pair switch still fails the start-up row with the new bench. On a patched copy of the working tree, `signoff sim signoff/skavco.toml startup --corner slow --at temp=-20,85` read 0.778 at -20 C and 0.612 at 85 C against the limit of 2.
