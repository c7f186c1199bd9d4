* ============================================================================
* pair.sp                 cross-coupled class-D switching pair
* ============================================================================
.subckt pair tankp tankn gatep gaten bias cs vss

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* 100 um keeps the on-resistance near 9 ohm with the gate at 1 V, and idles
* near 0.27 mA per side (width ratio 6.7 times the replica, at 40 uA)
XM1  tankp  gatep  cs  vss  sg13_lv_nmos  w=100u  l=0.13u  ng=20  ad=19p  as=20.5p  pd=107.6u  ps=118.2u
XM2  tankn  gaten  cs  vss  sg13_lv_nmos  w=100u  l=0.13u  ng=20  ad=19p  as=20.5p  pd=107.6u  ps=118.2u

* ----------------------------------------------------------------------------
* Cross coupling
* ----------------------------------------------------------------------------
* 26 um square is about 1 pF, over 5 times the gate's own capacitance
XCC1  tankn  gatep  cap_cmim  w=26u  l=26u
XCC2  tankp  gaten  cap_cmim  w=26u  l=26u

* ----------------------------------------------------------------------------
* Gate bias
* ----------------------------------------------------------------------------
* 20 kohm against 1.1 pF settles in 3 time constants well inside the wake-up
XRG1  bias  gatep  vss  rhigh  w=0.5u  l=7.4u
XRG2  bias  gaten  vss  rhigh  w=0.5u  l=7.4u
.ends pair
