* ============================================================================
* mirror.sp               testbench IBIAS source, PMOS mirror on VDD12
* ============================================================================
* Stands for the chip's bias generator. Its output resistance and capacitance
* are real, and its current collapses when the macro opens the IBIAS path.
.subckt ibias_mirror out vdd12 vss  reference=40u
IREF  ref  vss  {reference}
* 1 um length for a generator-like output resistance; with the pin near
* 0.5 V the output device keeps about 0.5 V of headroom at 1.08 V
XMD   ref  ref  vdd12  vdd12  sg13_lv_pmos  w=4u  l=1u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMO   out  ref  vdd12  vdd12  sg13_lv_pmos  w=4u  l=1u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
.ends ibias_mirror
