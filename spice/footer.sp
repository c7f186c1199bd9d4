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
* The gate is held at four fifths of VDD12, because at the rail it met the
* 1.32 V oxide goal by only 0.1 mV at the fast corner. The divider's 16 kohm
* against the gate's 0.5 pF also filters the PD edge that the driver's own
* overlap couples onto its output, and still switches within 10 ns.
* 20 kohm over 80 kohm, 13 uA from VDD12 while running
XRG  pdb   gate  vss  rhigh  w=1u  l=14.2u
XRD  gate  vss   vss  rhigh  w=1u  l=57u
* 400 um holds the footer near a quarter of a pair switch's on-resistance,
* with its gate at 0.86 V at the slow corner. The gate is static, so ten
* 40 um fingers cost nothing electrically and keep the extraction small.
XMF  cs  gate  vss  vss  sg13_lv_nmos  w=400u  l=0.13u  ng=10  ad=76p  as=88p  pd=403.8u  ps=484.4u

* ----------------------------------------------------------------------------
* Common-source bypass
* ----------------------------------------------------------------------------
* 1 pF carries part of the current at twice the carrier
XCF  vss  cs  cap_cmim  w=26u  l=26u
.ends footer
