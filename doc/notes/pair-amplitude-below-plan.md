# Tank amplitude below the planned 3.5 times VDDC

The frequency plan expected the drains to peak near 3.5 times VDDC, as in a class-D tank with ideal switches. Scratch transients of the pair and coil alone, with a fixed gate bias and the typical corner, peaked at 0.64 to 0.68 V, about 2.4 times the 0.28 V rail, and the drain spent well under half of each period at ground. Those decks were not kept. The finished macro reads a drain peak of 2.21 times VDDC and 0.619 V of differential amplitude at code 8 (`signoff sim signoff/skavco.toml report --corner tt`).

The cause is the switch's on-resistance against the tank's reactance. The AC-coupled gate only swings from about 0.23 V to 0.8 V around the replica's bias, so each 100 um switch reaches 15 to 20 ohm, while the 0.8 pF per side has about 80 ohm of reactance at 2.4 GHz. Raising the gate bias to 0.62 V lifted the peak only to 0.79 V and doubled the core current, because both switches then conduct through the crossover. A 200 um pair at the same bias gave the same peak with a larger current.

The pair was kept at 100 um with the replica at a tenth of its width, which idles near 0.4 mA per side and spends about 0.2 mW of core power at the typical corner. The smaller swing keeps the pair well below 1.32 V (0.71 V gate-source peak at the fast corner in the stress bench). It costs phase noise, which the model will estimate with the amplitude from the transistors rather than the planned 0.85 V.

The replica has since been widened to 15 um, where the pair idles near 0.27 mA per side by the width ratio (see the note on the pair's operating point, section 5).
