* ============================================================================
* varactor.sp             AC-coupled NMOS fine-tune varactors
* ============================================================================
.subckt varactor tankp tankn vtune pd vdd12 vss

* ----------------------------------------------------------------------------
* Gate bias
* ----------------------------------------------------------------------------
* A quarter of VDD12 is dropped on top, so the gates sit near 0.9 V and the
* C-V step falls inside the 0.2 to 0.9 V tuning range. PD opens the divider.
* 1 um is ample against the divider's 3 uA
XMSW  top   pd    vdd12  vdd12  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* 100 kohm over 300 kohm, 3 uA from VDD12
XRT   top   vgb   vss    rhigh  w=0.5u  l=33.8u
XRB   vgb   vss   vss    rhigh  w=0.5u  l=33.8u  b=2
* 100 fF holds the bias node against what each side feeds back through RV
XCB   vgb   vss   cap_cmim  w=8u  l=8u

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* 100 kohm feeds adds under 10 uS to the tank loss
XRVP  vgb   gatep  vss  rhigh  w=0.5u  l=33.8u
XRVN  vgb   gaten  vss  rhigh  w=0.5u  l=33.8u
* coupling caps about 4 times the varactor's inverted capacitance
XCVP  tankp  gatep  cap_cmim  w=10u  l=10u
XCVN  tankn  gaten  cap_cmim  w=10u  l=10u
* 1.5 LSB of large-signal change at the slow corner
XMVP  vtune  gatep  vtune  vss  sg13_lv_nmos  w=4u  l=1u  ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u
XMVN  vtune  gaten  vtune  vss  sg13_lv_nmos  w=4u  l=1u  ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u
.ends varactor
