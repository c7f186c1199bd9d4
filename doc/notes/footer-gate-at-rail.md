# Footer gate peaks at the 1.32 V rail at the fast corner

The stress bench first read 1.3237 V from the footer's gate to its source at the fast corner, against the project's goal of 1.32 V for thin-oxide devices. The gate is driven to the VDD12 rail, which is itself 1.32 V there, and the rising edge of PD coupled through the driver's gate-drain overlap to lift the gate about 3 mV above the rail as power-down was entered (the peak fell 40 ps after the PD edge at 330 ns).

A 100 fF MIM on the driver's output did not change the peak (1.3232 V), because the kick comes from the driver's own input, and it was taken out again. A 10 kohm rhigh between the driver and the switch's gate now filters the kick against the gate's 0.5 pF, and the peak fell to 1.3201 V (`signoff sim signoff/skavco.toml stress --corner fast`). What is left is the rail itself and a 0.1 mV dip of the common source below VSS. The goal stays open, because a gate driven to VDD12 meets it only with the rail below its 1.32 V maximum.
