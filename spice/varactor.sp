* ============================================================================
* varactor.sp             AC-coupled NMOS fine-tune varactors
* ============================================================================
.subckt varactor tankp tankn vtune pd bias hold close vdd12 vss

* ----------------------------------------------------------------------------
* Level current
* ----------------------------------------------------------------------------
* The sink mirrors the pair's bias node, so PD, which pulls that node to VSS,
* also turns the whole gate bias off.
XMI   sink  bias  vss    vss    sg13_lv_nmos  w=1u   l=3u  ng=1  ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
* PMOS mirror, four times the sink. The output at slow sits 0.25 V below
* VDD12 and carries about 16 uA, enough to charge both gates inside the
* release window at fast, and little enough to stay out of triode. 1 um of
* length keeps the gate area small enough for the sink's 2.3 uA at fast to
* swing it in time.
XMPI  sink  sink  vdd12  vdd12  sg13_lv_pmos  w=3u   l=1u  ng=2  ad=0.57p  as=1.14p  pd=3.76u   ps=7.52u
XMPO  vgb   sink  vdd12  vdd12  sg13_lv_pmos  w=12u  l=1u  ng=6  ad=2.28p  as=2.88p  pd=14.28u  ps=18.88u

* ----------------------------------------------------------------------------
* Threshold-tracking level
* ----------------------------------------------------------------------------
* A wide thick-oxide diode near weak inversion. Its threshold stands 0.25
* to 0.28 V above the pair's bias node at every corner, which puts the C-V
* step between 0.40 and 0.43 V of VTUNE. Near weak inversion it moves only
* about 60 mV per decade of current. At slow the mirror sits 0.25 V below
* VDD12 and its current moves about 40 percent per volt of VDD12, which
* moves this level 35 mV/V. A thin-oxide diode 0.3 V into inversion moved
* 126 mV/V. The level is not filtered on its own, because each gate's feed
* filters it.
XMD   vgb   vgb   vss    vss    sg13_hv_nmos  w=12u  l=0.6u ng=1  ad=4.08p  as=4.08p  pd=24.68u  ps=24.68u

* ----------------------------------------------------------------------------
* Gate feeds
* ----------------------------------------------------------------------------
* A wide diode of the feeds' own kind, its source on the level, sets their
* gate a weak-inversion Vsg below the level. Each feed, at zero Vds, then
* conducts its share of the diode's current over Ut, 28 to 36 Mohm over the
* corners, and the gate's 0.23 pF filters the feed's and the level's noise
* far below 2.5 MHz. A PMOS gated from the pair's bias node, which does not
* follow the feed's source, spanned 24 Mohm to 17 Gohm.
* two in series for the 90 nA that the feeds need, at the narrowest active
* the kit draws
XMRSA pgate bias  tail   vss    sg13_lv_nmos  w=0.3u  l=20u  ng=1  ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
XMRSB tail  bias  vss    vss    sg13_lv_nmos  w=0.3u  l=20u  ng=1  ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
XMRD  pgate pgate vgb    vdd12  sg13_lv_pmos  w=12u   l=3u   ng=2  ad=2.28p  as=4.56p  pd=12.76u  ps=25.52u
* 1/160 of the diode's width over length
XMFP  vgb   pgate mp     vdd12  sg13_lv_pmos  w=0.3u  l=12u  ng=1  ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
XMFN  vgb   pgate mn     vdd12  sg13_lv_pmos  w=0.3u  l=12u  ng=1  ad=0.1p   as=0.1p   pd=1.28u   ps=1.28u
* The 100 kohm rhigh keeps the tank swing off the feed, whose exponential
* conductance would otherwise rectify it into a shift of the gate level
* that follows amplitude. It adds under 10 uS to the tank loss.
XRVP  mp    gatep  vss  rhigh  w=0.5u  l=33.8u
XRVN  mn    gaten  vss  rhigh  w=0.5u  l=33.8u

* ----------------------------------------------------------------------------
* Release bypass
* ----------------------------------------------------------------------------
* Beyond a few Ut a feed passes only about 1 nA and would take milliseconds
* to charge its gate, so switches tie both gates to the level after release.
* PD reaches the inverters through about 600 kohm and 0.37 pF, and the
* switches open 100 ns after release at fast and 280 ns at slow, once the
* level has settled. In power-down they are closed but carry nothing,
* because the level current is off.
XRH   pd    delay  vss  rhigh  w=0.5u  l=36u    b=5
XCH   delay vss    cap_cmim  w=10u  l=24u
* minimum inverters, the first one's input edge is slow and short-lived
XMHN  hold  delay  vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMHP  hold  delay  vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMCN  close hold  vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMCP  close hold  vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* Each bypass is a transmission gate driven at full swing until it opens.
* With its n-well on VDD12 a PMOS alone barely conducts at the 0.6 to 0.8 V
* level, and an NMOS driven from the falling delay node had stopped
* conducting at fast before the level settled. The switches go round the
* 100 kohm too. 1 um each injects a few mV as they open.
XMBPP vgb   hold   bypassp  vdd12  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBPN vgb   close  bypassp  vss    sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBNP vgb   hold   bypassn  vdd12  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBNN vgb   close  bypassn  vss    sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* The tank is already swinging when the switches open, and a switch tied
* straight to a gate pumped it about 60 mV above the level, which the feed
* took microseconds to drain. Each switch therefore sees its gate through
* a series rhigh onto a MIM to VSS, as at the pair's gates.
* 40 kohm settles the gate in about 12 ns, and twice the pair's 20 kohm
* halves the load that the branch puts on the tank
XRBP  bypassp  gatep  vss  rhigh  w=0.5u  l=14.8u
XRBN  bypassn  gaten  vss  rhigh  w=0.5u  l=14.8u
* about 1.4 kohm at the carrier against the 40 kohm
XCBP  vss  bypassp  cap_cmim  w=5u  l=6.5u
XCBN  vss  bypassn  cap_cmim  w=5u  l=6.5u

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* coupling caps about 3.5 times the varactor's inverted capacitance
XCVP  tankp  gatep  cap_cmim  w=13u  l=13u
XCVN  tankn  gaten  cap_cmim  w=13u  l=13u
* 2.5 LSB of large-signal change at the slow corner
XMVP  vtune  gatep  vtune  vss  sg13_lv_nmos  w=8u  l=1u  ng=4  ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u
XMVN  vtune  gaten  vtune  vss  sg13_lv_nmos  w=8u  l=1u  ng=4  ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u
.ends varactor
