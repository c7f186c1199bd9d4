# Buffer: gate overstress at enable

The first disabled state pulled out1 to VDD12 and cut the first inverter with an NMOS footer, so the feedback resistor held the gate at VDD12. With the tank running during wake-up, the gate then peaked near 1.9 V. When BUF_EN rose at the fast corner, the footer grounded MN1's source before the gate had settled, and MN1 saw 1.8 V gate to source for the first nanoseconds.

The disabled state now holds out1, and through the feedback resistor the gate, at VSS. A PMOS header cuts the first inverter and the output stage became a NOR of out1 and the inverted enable, so CKP and CKN still stay low. The gate only rises toward its bias after enable, and the largest gate voltage in the enable transient at the fast corner is now 1.27 V, the same as in steady state.
