# Band moved down on the extracted core

The first tune runs of the extracted core, with the analog top's 30 fF estimate for the core's wiring taken out, put code 0 at VTUNE 0.9 V at 2.458 GHz at the slow corner (`signoff sim` of the tune bench with the core's layout key, slow), against 2.626 GHz on the schematic and the 2.52 GHz that tuning_high asks for. At the fast corner code 13 at VTUNE 0.2 V read 2.268 GHz. The band had moved down by 6.4%, about 13% more capacitance on each tank node than the schematic with its wiring estimate.

Two causes add up. Magic's wiring capacitance on the tank nodes is about twice the estimate (see the note on the first pass of the drawn core), and Magic writes every finger of a MOS as its own device. The kit's PSP model gives a finger simulated on its own more drain capacitance than the same finger inside a device with ng fingers. A single 100 um pair switch at tt, 0.5 V gate and 0.3 V drain, read 50 fF at the drain at 2 GHz with ng = 20 and 69 fF as 20 separate 5 um devices with the same total junction geometry, at the same drain current. The extraction that the sign-off simulates is Magic's, finger by finger, so the design is centred on it.

The fixed MIMs were re-centred from 13.2 to 11.6 um, in the schematic and the layout. The start-up bench of the core alone (`signoff sim signoff/core.toml startup_core --corner slow`, -20 C) moved code 0's resonance from 2.441 to 2.554 GHz and code 15's from 2.126 to 2.200 GHz, which puts the band's top at slow and its bottom at fast about 50 MHz inside their limits. The schematic alone now sits about 4% higher than the extracted core, so the rows are judged on the extraction only.

Separate fingers also made the extracted core several times slower to simulate, and the tune and stress benches got 60 minutes each.
