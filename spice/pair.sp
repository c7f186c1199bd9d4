* ============================================================================
* pair.sp                 cross-coupled class-D switching pair
* ============================================================================
.subckt pair tankp tankn gatep gaten bias cs hold close vdd12 vss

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
* A 20 kohm feed left 17 nV/sqrt(Hz) of its own noise on each gate at the
* 2.5 MHz offset, which moves the frequency. About 2.4 Mohm puts the feed's
* pole with the gate's 1.1 pF near 60 kHz, and filters the bias node's noise
* by the same pole. Unlike a MOS feed, the rhigh stays linear under the
* gate's swing and does not rectify it into a shift of the gate level.
* serpentine of 36 segments, under the gate's own coupling MIM
XRG1  bias  gatep  vss  rhigh  w=0.5u  l=22u  b=35
XRG2  bias  gaten  vss  rhigh  w=0.5u  l=22u  b=35

* ----------------------------------------------------------------------------
* Release bypass
* ----------------------------------------------------------------------------
* The feed alone settles in microseconds, so each gate is tied to the bias
* node while the varactor bias holds its own gates, and released with them,
* 100 ns after PD falls at fast and 280 ns at slow. In power-down the bias
* node sits at VSS and the switches carry nothing.
* Each switch reaches its gate through 20 kohm and sits on 48 fF, which
* leave it a fifteenth of the gate's swing. A switch on the gate itself
* rectified the swing, above all while the NMOS turned off alone, and left
* the gate 67 mV above the bias node at slow, to decay with the feed's
* microseconds. The branch loads the tank as the 20 kohm feed did.
* At slow the bias node sits near 0.54 V, where neither device is far
* above threshold. 8 um each leaves about 5 kohm there. 1 um left
* 100 kohm, and the gates lagged the bias node by 50 mV at opening.
XMBPP  bias     hold   bypassp  vdd12  sg13_lv_pmos  w=8u  l=0.13u  ng=2  ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u
XMBPN  bias     close  bypassp  vss    sg13_lv_nmos  w=8u  l=0.13u  ng=2  ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u
XMBNP  bias     hold   bypassn  vdd12  sg13_lv_pmos  w=8u  l=0.13u  ng=2  ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u
XMBNN  bias     close  bypassn  vss    sg13_lv_nmos  w=8u  l=0.13u  ng=2  ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u
* 20 kohm with the gate's 1.1 pF settles well inside the hold
XRBP   bypassp  gatep  vss  rhigh  w=0.5u  l=7.4u
XRBN   bypassn  gaten  vss  rhigh  w=0.5u  l=7.4u
* about 1.5 kohm at the carrier against the 20 kohm
XCBP   vss  bypassp  cap_cmim  w=5u  l=6.5u
XCBN   vss  bypassn  cap_cmim  w=5u  l=6.5u
.ends pair
