sweep: oscillation frequency against VTUNE at code 8
* ============================================================================
* sweep.sp                tuning curve of the varactor at code 8
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include spice/analog.sp
.include benches/mirror.sp

.param tuning = 0.2

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDC   vddc   0  {vdd}
VDD12  vdd12  0  {vdd12}
XIB    ibias  vdd12  0  ibias_mirror

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* code 8, the middle of the band
VPD    pd_in   0  0
RPD    pd_in   pd      1k
VEN    en_in   0  {vdd12}
REN    en_in   buf_en  1k
VVT    vt_in   0  {tuning}
RVT    vt_in   vtune   1k
VC0    c0_in   0  0
VC1    c1_in   0  0
VC2    c2_in   0  0
VC3    c3_in   0  {vdd12}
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
Xdivp  ckp  divp  vdd12  0  tspc
Xdivn  ckn  divn  vdd12  0  tspc

* ----------------------------------------------------------------------------
* Start near steady state
* ----------------------------------------------------------------------------
* as in the tune bench, 5 mA through the coil at time zero and each gate at
* its own level moved by 0.8 of its tank node's offset
.param pair_level = 0.45
.param var_level  = 0.7
.param mim_share  = 0.8
.ic v(xdut.tankp)={vdd + 0.035}  v(xdut.tankn)={vdd - 0.035}
+   v(xdut.xcore.gatep)={pair_level - 0.035*mim_share}
+   v(xdut.xcore.gaten)={pair_level + 0.035*mim_share}
+   v(xdut.xcore.xvar_gatep)={var_level + 0.035*mim_share}
+   v(xdut.xcore.xvar_gaten)={var_level - 0.035*mim_share}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* 16 ns each at 0.1 V steps, stored from 7 ns on, with the tune bench's step
.control
set wr_singlescale
set wr_vecnames
set tunings = ( 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 )
save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.bias) v(xdut.xcore.xvar_vgb)

foreach k 1 2 3 4 5 6 7 8
  alterparam tuning = $tunings[$k]
  reset
  op
  let level_pair = v(xdut.xcore.bias)
  let level_var  = v(xdut.xcore.xvar_vgb)
  alterparam pair_level = $&level_pair
  alterparam var_level  = $&level_var
  reset
  tran 2p 16n 7n 4p
  wrdata sweep_{$k}.dat v(xdut.tankp) v(xdut.tankn)
  destroy all
end
.endc

.end
