# Sequencer cells leak over their power-down budget

The flow's netlist of the sequencer, 38 kit cells, draws 0.33 uA from VDD12 at the fast corner (ff, 1.32 V, 85 C) with PD high, against the 0.15 uA that the power-down budget gives the sequencer's cells. The pdown bench reads 0.618 uA for the whole macro with REFCLK running, up from 0.286 uA with the pin cells alone, so the 1 uA row is still met. At the typical corner the whole macro reads 0.011 uA.

Each cell's supply current was read in an operating point of the logic alone, in its power-down state, at that corner. The table below gives the result.

| Cells | Count | Current |
|---|---|---|
| sg13g2_dfrbpq_1 flops | 8 | 160 nA |
| sg13g2_buf_1 clock tree and delay buffers | 11 | 65 nA |
| sg13g2_dllrq_1 clock-gate latch | 1 | 17 nA |
| sg13g2_dlygate4sd3_1 hold buffer | 1 | 14 nA |
| gates of the count logic and the clock gate | 15 | 75 nA |
| sg13g2_tiehi | 2 | 1 nA |

The eight flops of the RTL alone take more than the budget, so no flow setting can meet it. Two settings were taken, which brought the cells from 0.39 to 0.33 uA: the flow puts no buffers at the ports, since the wrapper's pin cells and output drivers stand there already, and the clock tree is built of sg13g2_buf_1. A clock tree without its latency-balancing delay buffers (`-delay_buffer_derate 0`) was tried and gave the same tree. Meeting the budget needs fewer flops, or the sequencer's flops on a supply that is switched off in power-down.
