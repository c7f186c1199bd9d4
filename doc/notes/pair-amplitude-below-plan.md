# Tank amplitude below the planned 3.5 times VDDC

The frequency plan expected the drains to peak near 3.5 times VDDC, as in a class-D tank with ideal switches. The first transients of the pair and coil at the typical corner peaked at 0.64 to 0.68 V, about 2.4 times the 0.28 V rail, and the drain spent well under half of each period at ground.

The cause is the switch's on-resistance against the tank's reactance. The AC-coupled gate only swings from about 0.23 V to 0.8 V around the replica's bias, so each 100 um switch reaches 15 to 20 ohm, while the 0.8 pF per side has about 80 ohm of reactance at 2.4 GHz. Raising the gate bias to 0.62 V lifted the peak only to 0.79 V and doubled the core current, because both switches then conduct through the crossover. A 200 um pair at the same bias gave the same peak with a larger current.

The pair was kept at 100 um with the replica at a tenth of its width, which idles near 0.4 mA per side and spends about 0.2 mW of core power at the typical corner. The smaller swing keeps every device well below 1.32 V (0.71 V peak at the fast corner). It costs phase noise, which the model will estimate with the amplitude from the transistors rather than the planned 0.85 V.
