* ============================================================================
* footer.sp               power-down footer of the switching pair
* ============================================================================
.subckt footer cs pd pdb vdd12 vss

* ----------------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------------
* slow edges are fine, PD is static against the carrier
XMN  pdb  pd  vss    vss    sg13_lv_nmos  w=2u  l=0.13u  ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XMP  pdb  pd  vdd12  vdd12  sg13_lv_pmos  w=4u  l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* ----------------------------------------------------------------------------
* Switch
* ----------------------------------------------------------------------------
* The driver's own overlap couples the PD edge onto its output, which lifted
* the switch's gate 3 mV above VDD12. 10 kohm against the gate's 0.5 pF
* filters that kick and still switches within tens of nanoseconds.
XRG  pdb  gate  vss  rhigh  w=1u  l=7u
* 400 um holds the footer near a quarter of a pair switch's on-resistance
XMF  cs  gate  vss  vss  sg13_lv_nmos  w=400u  l=0.13u  ng=80  ad=76p  as=77.5p  pd=430.4u  ps=441u

* ----------------------------------------------------------------------------
* Common-source bypass
* ----------------------------------------------------------------------------
* 1 pF carries part of the current at twice the carrier
XCF  cs  vss  cap_cmim  w=26u  l=26u
.ends footer
