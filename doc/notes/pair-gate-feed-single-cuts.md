# Pair gates fed through single cuts

The first wiring estimate of the present core (`make wiring`, Magic's resistance extraction at the kit's typical values) puts 17.0 ohm between the tankp coupling MIM and the gates of its switch on gaten, and 24.8 ohm between the tankn coupling MIM and the gates on gatep. Each branch carries about 167 fF (the MIM in series with the gate oxide), so at 2.4 GHz the two add 67 uS across the tank. That is more than the fixed MIMs' return (45 uS) or the array's stacks at code 15 (23 uS). With it the wiring takes 20 to 25% of the coil's Q over the codes, and 11 to 17% without it.

Each MIM's tab drops to its gate row on a Metal4 riser 0.5 um wide, and the stack at the riser's foot is as wide as the riser, which leaves room for one cut a level: one Via3 on gaten, one Via2 and one Via3 on gatep. At 9 ohm a cut (20 ohm in the tech LEF) these cuts make 9 and 18 ohm of the two figures. The drops from the rows to the ten fingers add a few ohm more.

The riser and its stacks want the tab's width with every cut it allows. This goes with the core's layout repair, which widens the other stacks.

## Fix

Each coupling MIM's lower plate now rises on Metal5, 10.5 um wide, from the MIM's edge to the gate buses, and lands on its own bus along that width through Via4 cuts. The buses are 0.95 um of Metal3 with Metal4 over them, and each pair unit reaches its bus through a riser 0.9 um wide with two cuts a level. `make wiring` on the rebuilt core reads 1.92 ohm for each branch and 6.12 uS for the two (note on the wiring resistance of the drawn core).
