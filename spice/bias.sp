* ============================================================================
* bias.sp                 threshold-tracking gate bias of the pair
* ============================================================================
.subckt bias ibias bias pd pdb vdd12 vss

* ----------------------------------------------------------------------------
* IBIAS switch
* ----------------------------------------------------------------------------
* The PMOS carries the current at the slow corner, where the pin sits near
* 0.6 V and the NMOS, lifted by its body effect, hardly conducts. Its n-well
* is tied to the pin rather than VDD12 for the same reason, which halves the
* drop. The NMOS carries it at the fast corner, where the pin sits near 0.4 V.
* 4 um keeps the drop near 10 mV at the fast corner
XMSN  ibias  pdb  bias  vss    sg13_lv_nmos  w=4u   l=0.13u  ng=1  ad=1.36p  as=1.36p  pd=8.68u   ps=8.68u
* 32 um drops about 30 mV at the slow corner, and 0.25 um leaks less in
* power-down than the minimum length at the same drop
XMSP  ibias  pd   bias  ibias  sg13_lv_pmos  w=32u  l=0.25u  ng=8  ad=6.08p  as=7.28p  pd=35.04u  ps=43.64u

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* The drop across RLS holds the replica's drain near VDDC rather than at its
* gate voltage, so DIBL does not set the pair below its intended current.
XRLS  bias  drain  vss  rhigh  w=1u  l=3.4u
* 0.15 of one pair switch, so the pair idles near 6.7 x IBIAS per side, the
* lowest bias that held the phase-noise estimate and the figure of merit
XMR   drain  bias  vss  vss  sg13_lv_nmos  w=15u  l=0.13u  ng=3  ad=3.6p  as=3.6p  pd=21.44u  ps=21.44u

* ----------------------------------------------------------------------------
* Power-down pull-down and decoupling
* ----------------------------------------------------------------------------
* small, it only drains the bias node once IBIAS is cut off
XMPD  bias  pd  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* 0.5 pF at most, so IBIAS charges it well inside the wake-up time
XCD   bias  vss  cap_cmim  w=18.2u  l=18.2u
.ends bias
