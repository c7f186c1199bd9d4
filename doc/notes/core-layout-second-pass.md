# Faults met while rebuilding the core's wiring

Five faults were met while the core's wiring was rebuilt (design review R11 to R13), each found by `signoff run signoff/core.toml --only drc,lvs,pex`, by the extraction's capacitances or by `make wiring`.

| Fault | Found by | Cause | Fix |
|---|---|---|---|
| The tank nodes differed by 10 fF (tankp 80.2 fF, tankn 70.2 fF) | extraction | The common-source straps crossed the tankp drain row only, and the new Metal4 strap on that row lay over them, adding 7 fF between tankp and the common source | The common-source straps run on across the tankn row too, and the footer's VSS plate starts 0.9 um further from the tankp row; the nodes then read 79.0 and 80.3 fF |
| GATEP 13% heavier than GATEN after both buses moved to Metal3 | extraction | One VSS shield above the buses loaded only the nearer one | A second shield below, its spacing set so that the two buses read 54.02 and 52.57 fF |
| LVS found a varactor bypass line shorted to VSS | LVS | With the fixed MIMs shrunk to 9.6 um, each one's VSS tie stack moved down onto the Metal4 bypass line at -56.95 um | The tie sits 1.6 um below the MIM plate's top edge, clear of the line, and lands on the substrate spine directly when it reaches it |
| The label gatep named no wire | `make wiring` | The bus moved from Metal2 to Metal3 and its label stayed on Metal2; LVS matched the nets without it | The label is on Metal3; the extraction names the net gatep again |
| DRC errors on the replica's resistor and on TopVia2 | DRC | The lower substrate tie, moved down for the wider gate buses, ran into the replica's resistor; the TopVia2 under each tank run fell beside the MIMs' own TopVia2 | The replica's resistor hangs 2 um lower; the run's TopVia2 skips any place within 1.06 um of another |
