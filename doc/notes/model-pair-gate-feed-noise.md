# Pair gates' own feed noise left out of the estimate

The first frequency-modulation terms read the pair's gate bias at the bias node, ahead of the two 20 kohm rhigh that feed the gates, with the sensitivity of both gates following it at DC. Each feed's own thermal noise, uncorrelated between the two sides, never reached that node, so it was not counted.

`.noise` at the fast corner, code 0, VTUNE 0.70 V, on the extracted core with the old gate feeds read 19.1 nV/sqrt(Hz) at 2.5 MHz on each pair gate and 24.3 nV/sqrt(Hz) on their difference, so about 17 nV/sqrt(Hz) of each gate's noise is its own, and 8.9 nV/sqrt(Hz) on the bias node. Holding one gate 10 mV either side moved the tank by 106 MHz/V, half of the bias node's 208 MHz/V. The noise bench (`signoff sim signoff/skavco.toml noise --corner fast`) then read -122.8 dBc/Hz for the two gates' own noise and -126.2 dBc/Hz for their shared part, against -125.6 dBc/Hz for the bias node's term before, and a total of -115.0 dBc/Hz against -115.7. The two parts are now one pair-gate term (see below).

The model now reads the pair's gates as a pair of nodes, as it reads the varactor gates and each array bit, and the bias node makes no term of its own, since it moves the frequency only through the gates (doc "skavco frequency and phase-noise model", section 1.4). The gate feeds themselves are rebuilt for megohms, bypassed after release, as the varactor's are.
