# Sequencer missed its reset at time zero in d_cosim

In the first co-simulation of the sequencer, PD was high from the operating point onwards, yet every flop stayed unknown. BUF_EN and READY never rose after PD fell, because the counter had never been reset.

The Icarus shim of d_cosim applies the input values found at time zero inside its start-of-simulation callback, before any Verilog process has started. The PD edge therefore arrived before the `posedge pd` of the reset flops was waiting for it, and it was lost.

PD now reaches the flops through `always_comb reset = pd`. An always_comb block runs once at time zero after every process has started, so a PD that is already high still gives the reset edge. The logic is unchanged for synthesis. With this fix, the co-simulation counts 15 REFCLK edges from PD release to BUF_EN at the typical, slow and fast corners.
