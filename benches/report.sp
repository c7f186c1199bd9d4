report: frequency, amplitude, power and pushing of the analog top
* ============================================================================
* report.sp               typical frequency, swing, power and pushing
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include spice/analog.sp
.include benches/mirror.sp

.param code    = 8
.param tuning  = 0.55
.param supply  = {vdd}
.param step    = 0
.param rail    = {vdd12 + step}
.param current = 40u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The mirror and the dividers have a rail of their own, so VDD12 carries the
* macro alone.
VDDC   vddc       0  {supply}
VDD12  vdd12      0  {rail}
VLOAD  vload      0  {vdd12}
XIB    ibias_src  vload  0  ibias_mirror  reference={current}
* zero-volt probe of the IBIAS pin current, inside the bench source
VIB    ibias_src  ibias  0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
VPD    pd_in   0  0
RPD    pd_in   pd      1k
VEN    en_in   0  {rail}
REN    en_in   buf_en  1k
VVT    vt_in   0  {tuning}
RVT    vt_in   vtune   1k
VC0    c0_in   0  {rail*(code - 2*floor(code/2))}
VC1    c1_in   0  {rail*(floor(code/2) - 2*floor(code/4))}
VC2    c2_in   0  {rail*(floor(code/4) - 2*floor(code/8))}
VC3    c3_in   0  {rail*floor(code/8)}
RC0    c0_in   code0   1k
RC1    c1_in   code1   1k
RC2    c2_in   code2   1k
RC3    c3_in   code3   1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut   vddc  vdd12  0  ibias  pd  buf_en  code0  code1  code2  code3  vtune  ckp  ckn  analog

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Xdivp  ckp  divp  vload  0  tspc
Xdivn  ckn  divn  vload  0  tspc

* ----------------------------------------------------------------------------
* Start near steady state
* ----------------------------------------------------------------------------
* The tank is held 35 mV either side of VDDC, which drives about 5 mA
* through each 7 ohm coil half, near its peak current in steady oscillation.
* Each pair and varactor gate starts at its own DC level, read from an
* operating point before each run, moved by 0.8 of its tank node's offset
* (the coupling MIM's share of the gate's capacitance), so that its
* megohm-fed charge puts it at that level once the tank swings about VDDC.
* Started from the tank's .ic alone, the gates kept about 25 mV (pair) and
* 58 mV (varactor, differential) of offset, which read code 8 at 0.55 V
* 9.6 MHz low and the core current 2.5% high at tt.
.param pair_level = 0.45
.param var_level  = 0.7
.param mim_share  = 0.8
.ic v(xdut.tankp)={supply + 0.035}  v(xdut.tankn)={supply - 0.035}
+   v(xdut.xcore.gatep)={pair_level - 0.035*mim_share}
+   v(xdut.xcore.gaten)={pair_level + 0.035*mim_share}
+   v(xdut.xcore.xvar_gatep)={var_level + 0.035*mim_share}
+   v(xdut.xcore.xvar_gaten)={var_level - 0.035*mim_share}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* The band edges of every code come from the tune bench. Here the swing and
* power run is 30 ns long and measured over its last 15 ns; each step run is
* 16 ns long and read over its last 8 ns, as in the tune bench, where the
* frequency settles within 4 ns of the start.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.tankp) v(xdut.tankn) i(VDDC) i(VDD12) i(VIB)
+    v(xdut.xcore.bias) v(xdut.xcore.xvar_vgb)

* swing and power at mid tune
op
let level_pair = v(xdut.xcore.bias)
let level_var  = v(xdut.xcore.xvar_vgb)
alterparam pair_level = $&level_pair
alterparam var_level  = $&level_var
reset
tran 2p 30n 14n 4p
wrdata report_code8_mid.dat v(xdut.tankp) v(xdut.tankn) i(VDDC) i(VDD12) i(VIB)
destroy all

* VDD12 pushing, IBIAS sensitivity, tuning gain and VDDC pushing at mid
* tune. Each is a step either side of mid tune: 50 mV of VDD12, 4 uA of
* IBIAS, 50 mV of VTUNE, and VDDC at 0.26 and 0.30 V. The logic inputs ride
* on VDD12, as they do in the macro.
set names  = ( rail_high   rail_low    current_high  current_low
+              tune_high   tune_low    push_high     push_low )
set params = ( step        step        current       current
+              tuning      tuning      supply        supply )
set values = ( 0.05        -0.05       44u           36u
+              0.60        0.50        0.30          0.26 )
* VDDC is stepped last, so only the other three go back to mid tune
foreach k 1 2 3 4 5 6 7 8
  alterparam step    = 0
  alterparam current = 40u
  alterparam tuning  = 0.55
  alterparam $params[$k] = $values[$k]
  reset
  op
  let level_pair = v(xdut.xcore.bias)
  let level_var  = v(xdut.xcore.xvar_vgb)
  alterparam pair_level = $&level_pair
  alterparam var_level  = $&level_var
  reset
  tran 2p 16n 7n 4p
  wrdata report_$names[$k].dat v(xdut.tankp) v(xdut.tankn)
  destroy all
end
.endc

.end
