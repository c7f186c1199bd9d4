* ============================================================================
* varactor.sp             AC-coupled NMOS fine-tune varactors
* ============================================================================
.subckt varactor tankp tankn vtune pd bias vdd12 vss

* ----------------------------------------------------------------------------
* Level current
* ----------------------------------------------------------------------------
* The sink mirrors the pair's bias node, so PD, which pulls that node to VSS,
* also turns the whole gate bias off. 3 um of length keeps the drain, which
* moves with VDD12, from steering the current.
XMI   sink  bias  vss    vss    sg13_lv_nmos  w=1u   l=3u  ng=1  ad=0.34p  as=0.34p  pd=2.68u   ps=2.68u
* PMOS mirror, six times the sink, so the level charges its filter inside
* the release window. 2 um of length gives output resistance, and no more,
* because the sink's 3 uA must charge the mirror's own gate area at release.
XMPI  sink  sink  vdd12  vdd12  sg13_lv_pmos  w=4u   l=2u  ng=1  ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
XMPO  vref  sink  vdd12  vdd12  sg13_lv_pmos  w=24u  l=2u  ng=6  ad=4.56p  as=5.76p  pd=26.28u  ps=34.88u

* ----------------------------------------------------------------------------
* Threshold-tracking level
* ----------------------------------------------------------------------------
* A narrow diode of the varactor's own kind, run well into inversion, sits
* near Vth + 0.4 V. Its threshold follows the varactor's over process, and
* its overdrive rises with temperature as the threshold falls, which puts
* the C-V step near 0.45 V of VTUNE at every corner.
XMD   vref  vref  vss    vss    sg13_lv_nmos  w=0.6u l=1.2u  ng=1  ad=0.2p  as=0.2p  pd=1.88u  ps=1.88u

* ----------------------------------------------------------------------------
* Level filter
* ----------------------------------------------------------------------------
* A short PMOS whose gate sits on the pair's bias node is held about 0.27 V
* below its source at every corner, so it conducts in weak inversion as a
* resistance of tens to hundreds of megohm with little gate area, and puts
* the level's pole with 1 pF far below the 2.5 MHz offset.
XMRF  vref  bias  vgb    vdd12  sg13_lv_pmos  w=0.15u l=3u  ng=1  ad=0.05p  as=0.05p  pd=0.98u  ps=0.98u
* 1 pF, the most that the level current charges in the release window
XCF   vgb   vss   cap_cmim  w=26u  l=26u

* ----------------------------------------------------------------------------
* Gate feeds
* ----------------------------------------------------------------------------
* Each gate is fed by the same weak-inversion PMOS, so the gate's 0.35 pF
* filters its noise far below 2.5 MHz. A long PMOS held on instead carries
* so much gate capacitance that it shunts its own resistance at the offset.
* The 100 kohm rhigh between the PMOS and the gate keeps the tank swing off
* the PMOS, whose exponential conductance would otherwise rectify it into a
* shift of the gate level that follows amplitude.
XMFP  vgb   bias  mp     vdd12  sg13_lv_pmos  w=0.15u l=3u  ng=1  ad=0.05p  as=0.05p  pd=0.98u  ps=0.98u
XMFN  vgb   bias  mn     vdd12  sg13_lv_pmos  w=0.15u l=3u  ng=1  ad=0.05p  as=0.05p  pd=0.98u  ps=0.98u
* 100 kohm adds under 10 uS to the tank loss
XRVP  mp    gatep  vss  rhigh  w=0.5u  l=33.8u
XRVN  mn    gaten  vss  rhigh  w=0.5u  l=33.8u

* ----------------------------------------------------------------------------
* Release bypass
* ----------------------------------------------------------------------------
* PD reaches the inverter through 580 kohm and 1 pF, so the bypass switches
* stay closed for 300 to 700 ns after release while the level current charges
* the filter and both gates, and then open. In power-down they are closed
* but carry nothing, because the level current is off.
XRH   pd    delay  vss  rhigh  w=0.5u  l=52u  b=3
XCH   delay vss    cap_cmim  w=26u  l=26u
* minimum inverter, its input edge is slow and short-lived
XMHN  hold  delay  vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMHP  hold  delay  vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* Each bypass is a transmission gate, NMOS on the slowly falling delay node
* and PMOS on the inverter's output, because with its n-well on VDD12 a
* PMOS alone barely conducts at the 0.6 to 0.8 V level, and an NMOS alone
* not at all near the top of it at 1.08 V. 1 um each is ample for a few pF
* in 100 ns, and small enough that the charge injected at opening moves the
* gates by a few mV.
XMBFP vref  hold   vgb    vdd12  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBFN vref  delay  vgb    vss    sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBPP vgb   hold   mp     vdd12  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBPN vgb   delay  mp     vss    sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBNP vgb   hold   mn     vdd12  sg13_lv_pmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMBNN vgb   delay  mn     vss    sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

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
