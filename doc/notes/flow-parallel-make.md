# Sequencer flow failing under a parallel make

`make -j 2 crossings` rebuilt the sequencer's flow, because the crossings' power-down bench needs its cell netlist. It failed at once: the flow scripts' own make stopped with "No rule to make target .../2_1_floorplan.sdc", needed by 2_floorplan.sdc. Run alone, `make flow` built the same netlist in 54 s. The crossing targets also did not depend on the flow at all, so a clean tree ran every crossing's power-down bench without its netlist.

The flow scripts' make inherited the outer make's job slots through MAKEFLAGS and ran its steps out of order. The recipe now clears MAKEFLAGS and MFLAGS before it calls flow/run.sh, and each crossing depends on the flow. `make -j 2 flow` from a removed build/flow then built the netlist in 55 s.
