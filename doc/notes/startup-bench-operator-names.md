# Start-up bench lost its figures to ngspice operator names

The first start-up run at the slow corner printed no margin. Its control block stored the tank conductance in a vector named gt, and ngspice reads gt as the greater-than operator in an expression, so every line that used it failed with a syntax error.

The vectors are now named g_tank and g_active. Vector names in the benches avoid gt, ge, lt, le, eq, ne, and, or and not.
