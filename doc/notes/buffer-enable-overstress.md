# Buffer: gate overstress at enable

The first disabled state pulled out1 to VDD12 and cut the first inverter with an NMOS footer, so the feedback resistor held the gate at VDD12. With the tank running during wake-up, the gate then peaked near 1.9 V. When BUF_EN rose at the fast corner, the footer grounded MN1's source before the gate had settled, and MN1 saw 1.8 V gate to source for the first nanoseconds.

The next disabled state held out1, and through the feedback resistor the gate, at VSS, with a PMOS header cutting the first inverter. That only moved the fault to the PMOS. The stress bench follows the sequencer and raises BUF_EN into a tank that has run for 420 ns, and the AC-coupled tank swing then carries the gate about 0.25 V either side of VSS for the whole disabled time. With MP1's gate below VSS against its VDD12 bulk, and after enable against a header that put VDD12 on its source, the stress bench read 1.562 V at fast and 1.430 V at typical.

The gate now rests at the tank's mean, the core rail, while BUF_EN is low. A minimum NMOS switch and a 118 kohm rhigh resistor tie it to its own tank node, and the first inverter is cut on both sides by the header and an NMOS footer, so out1 floats and the feedback resistor draws no current. The tank node swings from VSS to about twice the core rail, and the gate carries about 0.8 of that swing around the core rail, so it stays between about 0.05 V and 0.6 V. In the stress bench's sequence at the fast corner, with the stress bench's node pairs widened to every terminal pair of the new devices, the gate's largest voltage against any terminal is 1.26 V, reached against MP1's bulk while disabled. The gate then rises to its bias within a few nanoseconds of enable.
