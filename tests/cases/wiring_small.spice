* ============================================================================
* wiring_small.spice      two footer fingers in the extraction's naming
* ============================================================================
* Each finger's source reaches the vss pin through 2 ohm and a shared 3 ohm.
* Its bulk has a path of its own, which the return must not count.
.subckt core vss cs
X0 vss__label3xt1 xfooter_gate__label9xt0 cs__label4xt1 vss__label3xt0 sg13_lv_nmos
+ w=40u l=0.13u pre_layout=0
X1 cs__label4xt2 xfooter_gate__label9xt1 vss__label3xt2 vss__label3xt0 sg13_lv_nmos w=40u l=0.13u
Rw0 vss__label3xt1 vss__label3xn0 2
Rw1 vss__label3xt2 vss__label3xn0 2
Rw2 vss__label3xn0 vss 3
Rw3 vss__label3xt0 vss 100
Rw4 cs__label4xt1 cs 0.5
Rw5 cs__label4xt2 cs 0.5
Cw0 vss__label3xn0 cs 1.5f
.ends
