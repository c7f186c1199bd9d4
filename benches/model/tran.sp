model tran: steady swing and core current of the analog top
* ============================================================================
* tran.sp                 steady swing and core current, code 8
* ============================================================================
* benches/model.py fills in the words in capitals and runs this deck in the
* run folder. check.sp runs the same top at every code.

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include PROJECT_ROOT/spice/analog.sp
.include PROJECT_ROOT/benches/mirror.sp

.param code   = 8
.param tuning = 0.55

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDC   vddc   0  {vdd}
VDD12  vdd12  0  {vdd12}
XIB    ibias  vdd12  0  ibias_mirror

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
VPD    pd_in   0  0
RPD    pd_in   pd      1k
VEN    en_in   0  {vdd12}
REN    en_in   buf_en  1k
VVT    vt_in   0  {tuning}
RVT    vt_in   vtune   1k
VC0    c0_in   0  {vdd12*(code - 2*floor(code/2))}
VC1    c1_in   0  {vdd12*(floor(code/2) - 2*floor(code/4))}
VC2    c2_in   0  {vdd12*(floor(code/4) - 2*floor(code/8))}
VC3    c3_in   0  {vdd12*floor(code/8)}
RC0    c0_in   code0   1k
RC1    c1_in   code1   1k
RC2    c2_in   code2   1k
RC3    c3_in   code3   1k

* ----------------------------------------------------------------------------
* Device under test and loads
* ----------------------------------------------------------------------------
Xdut   vddc  vdd12  0  ibias  pd  buf_en  code0  code1  code2  code3  vtune  ckp  ckn  analog
Xdivp  ckp  divp  vdd12  0  tspc
Xdivn  ckn  divn  vdd12  0  tspc

* ----------------------------------------------------------------------------
* Start near steady state
* ----------------------------------------------------------------------------
* The tank is held 35 mV either side of VDDC, which drives about 5 mA
* through each coil half, near its peak current in steady oscillation. Each
* pair and varactor gate starts at its own DC level, read from an operating
* point, moved by 0.8 of its tank node's offset (the coupling MIM's share of
* the gate's capacitance), so that its megohm-fed charge puts it at that
* level once the tank swings about VDDC; tune.sp gives the figures.
.param pair_level = 0.45
.param var_level  = 0.7
.param mim_share  = 0.8
.ic v(xdut.tankp)={vdd + 0.035}  v(xdut.tankn)={vdd - 0.035}
+   v(xdut.xcore.gatep)={pair_level - 0.035*mim_share}
+   v(xdut.xcore.gaten)={pair_level + 0.035*mim_share}
+   v(xdut.xcore.xvar_gatep)={var_level + 0.035*mim_share}
+   v(xdut.xcore.xvar_gaten)={var_level - 0.035*mim_share}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The model reads the last 15 ns of a 30 ns run and checks both the swing
* and the core current for drift there. With the gates started at their
* levels, the core current averaged over whole periods stayed within 0.07%
* from 5 to 120 ns at tt; started from the tank's .ic alone, it read 2.5%
* high for the whole 120 ns.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.gatep) v(xdut.xcore.gaten) i(VDDC)
+    v(xdut.xcore.bias) v(xdut.xcore.xvar_vgb)
op
let level_pair = v(xdut.xcore.bias)
let level_var  = v(xdut.xcore.xvar_vgb)
alterparam pair_level = $&level_pair
alterparam var_level  = $&level_var
reset
tran 2p 30n 14n 4p
wrdata model_tran.dat v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.gatep) v(xdut.xcore.gaten) i(VDDC)
.endc

.end
