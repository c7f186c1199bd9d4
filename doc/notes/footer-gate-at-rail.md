# Footer gate peaked above the 1.32 V rail at the fast corner

The stress bench first read 1.3237 V from the footer's gate to its source at the fast corner, against the project's goal of 1.32 V for thin-oxide devices. The gate is driven to the VDD12 rail, which is itself 1.32 V there, and the rising edge of PD coupled through the driver's gate-drain overlap to lift the gate about 3 mV above the rail as power-down was entered (the peak fell 40 ps after the PD edge at 330 ns).

A 100 fF MIM on the driver's output did not change the peak (1.3232 V), because the kick comes from the driver's own input, and it was taken out again. A 10 kohm rhigh between the driver and the switch's gate now filters the kick against the gate's 0.5 pF, and the peak fell to 1.3201 V (`signoff sim signoff/skavco.toml stress --corner fast`). With the 1 mV start-up kick now in the stress bench the peak reads 1.3199 V. What is left is the rail itself, so the goal is met by about 0.1 mV, and any coupling onto this gate will show at once.
