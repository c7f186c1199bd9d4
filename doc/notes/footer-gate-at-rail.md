# Footer gate peaks just above 1.32 V at the fast corner

The stress bench reads 1.323 V from the footer's gate to its source at the fast corner, against the project's goal of 1.32 V for thin-oxide devices. The gate is driven to the VDD12 rail, which is itself 1.32 V there, and the rising edge of PD couples through the driver's gate-drain overlap to lift the gate about 3 mV above the rail as power-down is entered (the peak falls 40 ps after the PD edge at 330 ns).

A 100 fF MIM on the gate did not change the peak (1.3237 V to 1.3232 V), because the kick comes from the driver's own input, and it was taken out again. The goal stays open until the driver or its supply is changed.
