# Planted replica fault drawn with floating sources

The planted fault that draws and netlists the replica at the full width of a pair switch was caught in every earlier sign-off run, but its layout never matched its schematic. The twenty fingers of the wider replica run past the end of the substrate tie above the pair row, so the Metal1 stubs of the right-hand sources end in nothing. `signoff extract signoff/core.toml core` on the patched layout, at the landing before the footer was redrawn and at the present one, reported 30 NMOS in the layout against 21 in the schematic, nine floating fingers and a split bias net. The start-up margin then failed on a damaged extraction as much as on the wider replica.

The benches now simulate the project's own netlist, built by `make extract`, which stops when the extraction does not match the schematic, so the fault's build failed. The patch now also draws the tie above the pair row far enough to reach every source of the wider replica, which is how a designer widening the replica would draw it. The patched layout then passes the kit's DRC and matches its schematic (`signoff run signoff/core.toml --only drc,lvs` on a patched copy), and the fault's build is `make extract`.
