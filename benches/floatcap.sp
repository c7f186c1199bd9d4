* floatcap.sp : floating against grounded tank capacitance
* ============================================================================
* floatcap.sp             floating and grounded MIMs on the class-D tank
* ============================================================================
* Three copies of the core and coil at code 0: as drawn, with a 200 fF MIM
* from each tank node to ground, and with two 200 fF MIMs in series between
* the tank nodes.

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include benches/mirror.sp

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
VDDC    vddc_in   0  {vdd}
RDDC    vddc_in   vddc  0.5
VDD12   vdd12_in  0  {vdd12}
RDD12   vdd12_in  vdd12  0.5
VPD     pd_in   0  0
RPD     pd_in   pd  1k
VVT     vt_in   0  0.55
RVT     vt_in   vtune  1k
VCODE   c_in    0  0
RCODE   c_in    code  1k

* ----------------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------------
XIBA    ibias_a  vdd12  0  ibias_mirror
XIBB    ibias_b  vdd12  0  ibias_mirror
XIBC    ibias_c  vdd12  0  ibias_mirror
XCOREA  tpa  tna  vddc  vdd12  0  ibias_a  pd  code  code  code  code  vtune  core
XCOREB  tpb  tnb  vddc  vdd12  0  ibias_b  pd  code  code  code  code  vtune  core
XCOREC  tpc  tnc  vddc  vdd12  0  ibias_c  pd  code  code  code  code  vtune  core
XCOILA  tpa  tna  vddc  coil
XCOILB  tpb  tnb  vddc  coil
XCOILC  tpc  tnc  vddc  coil

* 200 fF each
XGNDP   tpb  0    cap_cmim  w=11.4u  l=11.4u
XGNDN   tnb  0    cap_cmim  w=11.4u  l=11.4u
XFLTP   tpc  mid  cap_cmim  w=11.4u  l=11.4u
XFLTN   tnc  mid  cap_cmim  w=11.4u  l=11.4u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.ic v(tpa)=0.6 v(tna)=0 v(tpb)=0.6 v(tnb)=0 v(tpc)=0.6 v(tnc)=0 v(mid)={vdd}
+   v(xcorea.bias)=0.47 v(xcoreb.bias)=0.47 v(xcorec.bias)=0.47
+   v(xcorea.gatep)=0.47 v(xcoreb.gatep)=0.47 v(xcorec.gatep)=0.47
+   v(xcorea.gaten)=0.47 v(xcoreb.gaten)=0.47 v(xcorec.gaten)=0.47
.tran 2p 40n 0 4p
.control
set wr_singlescale
set wr_vecnames
save v(tpa) v(tna) v(tpb) v(tnb) v(tpc) v(tnc)
run
wrdata floatcap.txt v(tpa) v(tna) v(tpb) v(tnb) v(tpc) v(tnc)
.endc
.end
