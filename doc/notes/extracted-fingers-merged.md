# Parallel fingers of the extraction merged

Magic writes every MOS finger of the drawn core as its own device, 122 of them, and the kit's PSP model costs about the same for each. The benches spent most of their time there: one run of the wake bench at slow took 520 s, and the tune bench 1930 s at tt, so a whole sign-off came to several CPU-hours.

Fingers that share all four nodes, the model, width and length are the same device drawn in parts. `make extract` now runs `signoff extract` and then skavco/merge_fingers.py, which writes each such set as one instance with m equal to its number of fingers, each finger's own width and length, and the mean of the fingers' junction areas and perimeters, with a finger whose drain and source are swapped counted the other way round. The kit's model multiplies a device with m exactly as that many separate fingers, unlike ng, which gives a finger less drain capacitance than a finger of its own (see the note on the band of the extracted core). Every wiring capacitor is kept. The 122 fingers become 33 devices, and the sign-off takes this netlist as the project's own extraction (key `extracted` of the core), after checking that it matches the schematic and holds Magic's wiring capacitance.

The tune bench at tt (`signoff sim signoff/skavco.toml tune --corner tt`) read every frequency printed within 0.005% of the finger-by-finger netlist, with the same three rows, and took 856 s against 1930 s. The first 220 ns of a wake run at slow took 120 s against 204 s.

In mismatch runs the kit draws each instance's threshold with a sigma divided by the square root of m times its area, as for separate fingers, but its width and length offsets once for the whole instance rather than once per finger, so a merged device varies a little more than the fingers it stands for.
