# Operating point stalled at the slow corner with the buffers enabled

With the three-stage buffer and the extracted core, the start-up bench at the slow corner and -20 C found the operating point of codes 0 to 7 and then stopped at code 8, where Newton iteration, dynamic and true gmin stepping and source stepping all failed; the function bench at slow failed in the same way at its first operating point. Run alone, code 8 failed as well. Adding a single 1 Tohm resistor to ground at any one of five buffer nodes (comp, foot, tie, head2, out1) let it converge every time, so no node lacked a DC path; the chain of self-biased high-gain stages left Newton without a good start. The benches now run with ngspice's rshunt option at 1 Tohm on every node. At the 1.32 V rail that draws well under 1 nA over the whole macro, against the 1 uA power-down limit. The reference-cut operating point of the start-up bench, where the bias node is held only by leakage, moved from 100.6 to 92.8 mV with it, still far below the pair's threshold.
