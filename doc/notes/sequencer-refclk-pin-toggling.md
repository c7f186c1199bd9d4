# REFCLK pin cell toggled in power-down

The first co-simulation wrapper passed REFCLK into the logic through a kit buffer. With PD high and REFCLK running at 32 MHz, that buffer and its load drew 0.41 uA at the typical corner and 0.51 uA at the fast corner, against the 0.15 uA that the power-down budget gives the sequencer's cells.

REFCLK now enters through a kit AND cell whose other input is the inverted PD, so the gate at the pin is the clock gate and nothing behind it toggles in power-down. The pdown bench at the fast corner reads 0.29 uA for the whole macro with REFCLK running.
