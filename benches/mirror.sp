* ============================================================================
* mirror.sp               testbench IBIAS source, PMOS mirror on VDD12
* ============================================================================
* Stands for the chip's bias generator. Its output resistance and capacitance
* are real, and its current collapses when the macro opens the IBIAS path.
.subckt ibias_mirror out vdd12 vss  reference=40u  start=1  rise=1
* The reference starts at start x reference and reaches it after rise, so
* that a bench can ramp it with the supplies. The default rise of a second
* lies past every run, so that no breakpoint moves the other benches' steps.
* The operating point takes the dc value, which the start-up bench alters.
IREF  ref  vss  dc {start * reference}  PWL(0 {start * reference} {rise} {reference})
* 1 um length for a generator-like output resistance; with the pin near
* 0.5 V the output device keeps about 0.5 V of headroom at 1.08 V
XMD   ref  ref  vdd12  vdd12  sg13_lv_pmos  w=4u  l=1u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMO   out  ref  vdd12  vdd12  sg13_lv_pmos  w=4u  l=1u  ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
.ends ibias_mirror
