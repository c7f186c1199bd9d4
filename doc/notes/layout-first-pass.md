# First pass of the drawn core

Three faults were met while the core was brought to a clean DRC and LVS with `signoff run signoff/core.toml --only drc,lvs,pex`. The gate bar of the pair's row was extended past the end dummies, and its Metal1 left a notch against a contact that the deck flagged; the bar now ends on a full contact landing. The pd and pdb inputs of the logic row were first routed across the left substrate spine on Metal3 and shorted to VSS, which LVS showed as merged nets; they now cross on Metal2. The IBIAS switch's PMOS sits in its own n-well, tied to the IBIAS pin as its schematic has it, because a shared well on VDD12 made LVS see a different bulk.

The drawn wiring adds about twice the estimated capacitance on the tank nodes (58.7 and 59.5 fF against 30 fF) and 136.7 fF on the common source against 20 fF. Until the extracted core is simulated by every bench, the analog top carries 30 fF more on each tank node for the core's wiring.
