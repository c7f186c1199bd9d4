tune: oscillation frequency of every code at both tuning ends
* ============================================================================
* tune.sp                 band coverage over codes and tuning
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include spice/analog.sp
.include benches/mirror.sp

.param code   = 15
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
* The tank is held 35 mV either side of VDDC, which drives 35 mV / 7 ohm =
* 5 mA through each coil half, close to its peak current in steady
* oscillation. Each pair gate and varactor gate hangs on megohms, so the
* charge that its coupling MIM starts with stays for microseconds. Each gate
* therefore starts at its own DC level, read from an operating point before
* each run, moved by 0.8 of its tank node's offset: the MIM's share of the
* gate's capacitance, so that the gate sits at its level once the tank swings
* about VDDC. Gates left to the operating point under the tank's .ic kept
* about 25 mV (pair) and 58 mV (varactor, differential) of offset for the
* whole run, which read code 8 at 0.55 V 9.6 MHz low at tt; with the 0.8
* share they kept 0.3 to 10 mV.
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
* 16 ns each, stored from 7 ns on. tune.py takes the frequency from the last
* 8 ns, checks that it has settled, and counts the dividers against it. With
* the gates started at their levels, frequency and swing settle within 4 ns:
* from 4 to 40 ns the frequency moved by under 0.0006% at tt, slow and fast,
* codes 0 and 15, except code 0 at 0.45 V at slow, whose frequency creeps by
* 0.002% over 30 ns.
* A 4 ps step reads a code about 2 MHz away from a 2 ps step, at half the
* run time.
* Each gate's DC level comes from an operating point at the run's own code
* and tuning, which does not apply the .ic above.
.control
set wr_singlescale
set wr_vecnames
set ends    = ( lo  hi  )
set tunings = ( 0.2 0.9 )
save v(xdut.tankp) v(xdut.tankn) v(ckp) v(ckn) v(divp) v(divn) v(xdut.xcore.bias) v(xdut.xcore.xvar_vgb)

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  foreach k 1 2
    alterparam tuning = $tunings[$k]
    reset
    op
    let level_pair = v(xdut.xcore.bias)
    let level_var  = v(xdut.xcore.xvar_vgb)
    alterparam pair_level = $&level_pair
    alterparam var_level  = $&level_var
    reset
    tran 2p 16n 7n 4p
    wrdata tune_code{$c}_$ends[$k].dat v(xdut.tankp) v(xdut.tankn) v(ckp) v(ckn) v(divp) v(divn)
    destroy all
  end
end

* code 0, the steepest, at 0.1 V steps between the ends for its tuning gain
set mids  = ( 300 400 500 600 700 800 )
set midv  = ( 0.3 0.4 0.5 0.6 0.7 0.8 )
alterparam code = 0
foreach k 1 2 3 4 5 6
  alterparam tuning = $midv[$k]
  reset
  op
  let level_pair = v(xdut.xcore.bias)
  let level_var  = v(xdut.xcore.xvar_vgb)
  alterparam pair_level = $&level_pair
  alterparam var_level  = $&level_var
  reset
  tran 2p 16n 7n 4p
  wrdata tune_code0_$mids[$k]mv.dat v(xdut.tankp) v(xdut.tankn)
  destroy all
end
.endc

.end
