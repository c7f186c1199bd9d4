# Wiring resistance of the drawn core

The sign-off extraction of the core holds capacitance only, so no bench sees the resistance of the drawn wiring. This note records that resistance for the core's high-current and tank paths, before and after the core's wiring was rebuilt for it (design review table, R11 to R13), and what it costs the tank's Q and the start-up ratio.

## 1. Method

`make wiring` extracts the core a second time with Magic's resistance extraction, from a configuration kept outside the sign-off's (layout/wiring.toml, `parasitics = "rc"`), into build/wiring. `python -m skavco.wiring` then shorts each group of terminals named below, solves the resistor network between them, and writes build/wiring/report.md. Sheet and cut resistances are the kit's typical values in its Magic extraction rules (Metal1 0.110, Metal2 to Metal5 0.088, TopMetal1 0.018 and TopMetal2 0.011 ohm/sq; 9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1, 1.1 ohm a TopVia2, 17 ohm a contact). The tech LEF's values are higher, and the report bounds each path with them.

Each branch of the tank adds (omega C)^2 R / 4 across the tank at 2.4 GHz, with C the branch's capacitance from the schematic. Pair and varactor gates count with their full oxide, the most they can hold, so those two rows are upper bounds. The coil model's own loss at 2.4 GHz is 504 uS (Q 11.86). Currents in cuts and wires come from cut counts in the GDS at 1.4 mA of core current, against the LEF's limits (1 mA/um in Metal1, 2 mA/um in Metal2 to Metal5, 0.4 mA a Via1 to Via4 cut).

## 2. Paths

The first column is the core as first drawn, the second the core as it now stands. Both come from `make wiring` on the same tool.

| Path | First drawn | Now |
|---|---|---|
| VSS return, footer sources to the vss pin | 32.3 ohm, 45.3 mV at 1.4 mA | 0.20 ohm, 0.3 mV |
| Common source, footer drains to pair sources | 0.55 ohm | 0.55 ohm |
| Each tank node, pair drains to its pin | 2.2 ohm | 1.4 ohm |
| Fixed MIMs' return, plate to plate | 25.4 ohm, 45.0 uS | 0.44 ohm, 0.26 uS |
| Array bits, plates to switch, each side | 5.4 to 9.7 ohm, 22.9 uS at code 15 | 1.0 to 5.5 ohm, 5.12 uS at code 15 |
| Pair coupling MIMs to the pair gates | 17.0 and 24.8 ohm, 66.7 uS | 1.92 ohm each, 6.12 uS |
| Varactor coupling MIMs to the varactor gates | 11.7 ohm, and 4.1 ohm across VTUNE | 4.16 ohm, and 1.45 ohm across VTUNE, 4.41 uS |
| Tank run to the coil pin, code 15 | 0.32 ohm, 20.0 uS | 0.097 ohm, 4.85 uS |
| Wiring in all, code 0 and code 15 | 129 uS and 167 uS | 12.0 uS and 20.7 uS |
| Tank Q lost to the wiring, code 0 and code 15 | 20.4% and 24.9% | 2.3% and 4.0% |

The changes that made the difference are these. The footer's sources rise through about 190 cuts a level to a plate on Metal4, Metal5 and TopMetal1 over the footer, which runs on TopMetal1 to a vss pin at the top edge between the coil pins, and the common-source MIM's upper plate is that plate. The fixed MIMs' lower plates are joined across the axis by a Metal5 bar as tall as the MIMs. Each array bit's switch row is stacked to the units' lower plates along its whole length, and each strip of upper plates lies under a TopMetal2 bar with TopVia2 along it. Each coupling MIM's lower plate rises on Metal5 as wide as the gate bus allows and lands along its width on the bus, now 0.95 um of Metal3 with Metal4 over it. The varactors join on a 2 um VTUNE bar and take four contacts a finger. The tank runs are 10 um of TopMetal2 over 9 um of TopMetal1.

## 3. Tank Q over the codes

| Code | 0 | 4 | 8 | 12 | 15 |
|---|---|---|---|---|---|
| Wiring G, uS | 12.0 | 13.9 | 16.8 | 19.1 | 20.7 |
| Q lost, % | 2.3 | 2.7 | 3.2 | 3.6 | 4.0 |

The aim of 3% is met at codes 0 to 7 and missed at codes 8 to 15, by up to 1.0 point. The pair gates' row (6.12 uS, an upper bound) and the tank run at the high codes (4.85 uS) are the largest terms left. What remains of the pair gates' figure is mostly their cuts and contacts, one contact a 0.13 um finger.

## 4. Start-up ratio

The start-up benches' tank loss holds the coil and every device but not the wiring's resistance, so the wiring lowers the ratio by the share it adds to that loss. Against the coil's loss alone, the smallest the tank loss can be, the ratio falls by at most 2.3% at code 0 and 3.9% at code 15. At slow and 85 C the core alone reads 2.281 and the analog top 2.190 in the clean-clone sign-off run (rows startup_margin_core and startup_margin), which with the wiring would be at least 2.19 and 2.10, above the 2.0 of both rows.

## 5. Currents

The fast corner's core current is 0.74 mA at code 15 (core power 0.221 mW at 0.30 V, `signoff sim signoff/skavco.toml power --corner fast --samples 0`), so the figures at 1.4 mA below hold nearly twice over. At 1.4 mA every cut on the high-current paths carries under 10% of its LEF limit. The most loaded wire by the cut-count method is the Metal1 pad under each footer drain strap's cuts, at 96% of 1 mA/um. That method divides an array's current by the narrower side of the wire it lands on (0.26 um here), while the current reaches these pads along the strap's 1.28 um, which gives about 0.19 mA/um, and each 0.16 um drain strip carries about 15 uA, about 0.1 mA/um. The last stack of the first drawing carried 175% of its cuts' limit.
