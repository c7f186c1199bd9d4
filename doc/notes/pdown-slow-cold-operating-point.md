# Power-down bench without an operating point at the slow, cold crossing

After the clock buffers' first inverters were widened from 3 um over 2 um to 4 um over 2.67 um, the power-down bench at the slow, cold crossing (ss, 0.26 V, 1.08 V, -20 C) failed to find its operating point (`make crossings`). Dynamic and true gmin stepping, source stepping and the transient fallback all failed, and the last node voltages were NaN. The same deck with the buffers as before found the point and read 0.00056 uA.

The failure does not follow the circuit. With the first inverter's PMOS at 3.1, 3.25, 3.5, 3.8, 4.2 or 4.5 um, or without the neutralising MIM, the deck failed as well, and with the PMOS at 3 um it passed whatever the NMOS. More gmin and source steps, more iterations, a larger gmin or a smaller abstol did not help. The first Newton pass from zero goes wrong, and each fallback starts from there.

The bench now sets `noopiter`, so ngspice goes straight to gmin stepping. On the present design it then reads 0.00056 uA at the slow, cold crossing and 0.00197 uA at the slow crossing with fast passives (`signoff sim crossings/skavco-crossings.toml pdown --corner slow_cold,slow_fast_passives`), and 0.70145 uA at fast, the same as the sign-off run without it (`signoff sim signoff/skavco.toml pdown --corner fast --samples 0`).
