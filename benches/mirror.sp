* ============================================================================
* mirror.sp               testbench IBIAS source, PMOS mirror on VDD12
* ============================================================================
* Stands for the chip's bias generator. Its output resistance and capacitance
* are real, and its current collapses when the macro opens the IBIAS path.
.subckt ibias_mirror out vdd12 vss
IREF  ref  vss  40u
XMD   ref  ref  vdd12  vdd12  sg13_lv_pmos  w=4u  l=1u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMO   out  ref  vdd12  vdd12  sg13_lv_pmos  w=4u  l=1u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
.ends ibias_mirror
