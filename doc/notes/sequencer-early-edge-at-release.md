# Early clock edge when PD is released while REFCLK is high

With REFCLK gated by PD in a kit AND cell at the pin, a release that falls while REFCLK is high lets the AND output rise at once. The reset synchroniser then takes that edge together with the release of its asynchronous reset. In the co-simulation (`signoff sim signoff/skavco.toml seq_cosim --corner tt`, PD released at 200 ns with REFCLK high) BUF_EN rose after 14 pin edges instead of 15, and READY two edges later.

The count behind the synchroniser is still 13. On silicon the first synchroniser flop sees a recovery violation at that edge and settles either way, which is the case that the two-flop synchroniser is there for, so BUF_EN follows release after 14 or 15 REFCLK edges. The sequencer's own bench will hold both cases.
