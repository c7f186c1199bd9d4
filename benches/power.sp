* power.sp : steady-state power at codes 0 and 15
* ============================================================================
* power.sp                core, buffer and bias power in steady oscillation
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include spice/analog.sp
.include benches/mirror.sp
.param code=0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The dividers have a rail of their own, so VDD12 carries the macro alone.
VDDC    vddc_in   0  {vdd}
RDDC    vddc_in   vddc  0.5
VDD12   vdd12_in  0  {vdd12}
RDD12   vdd12_in  vdd12  0.5
VLOAD   vload     0  {vdd12}
XIB     ibias_src  vload  0  ibias_mirror
* zero-volt probe of the IBIAS pin current, inside the bench source
VIB     ibias_src  ibias  0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
VPD     pd_in   0  0
RPD     pd_in   pd  1k
VEN     en_in   0  {vdd12}
REN     en_in   buf_en  1k
VVT     vt_in   0  0.55
RVT     vt_in   vtune  1k
VC0     c0_in   0  {vdd12*(code - 2*floor(code/2))}
VC1     c1_in   0  {vdd12*(floor(code/2) - 2*floor(code/4))}
VC2     c2_in   0  {vdd12*(floor(code/4) - 2*floor(code/8))}
VC3     c3_in   0  {vdd12*floor(code/8)}
RC0     c0_in   code0  1k
RC1     c1_in   code1  1k
RC2     c2_in   code2  1k
RC3     c3_in   code3  1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut    vddc  vdd12  0  ibias  pd  buf_en  code0  code1  code2  code3  vtune  ckp  ckn  analog

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Xdivp   ckp  divp  vload  0  tspc
Xdivn   ckn  divn  vload  0  tspc

* ----------------------------------------------------------------------------
* Analysis and measures
* ----------------------------------------------------------------------------
* Started near steady state, with the tank held 35 mV either side of VDDC
* (about 5 mA through each coil half, near its peak current in steady
* oscillation). Each pair and varactor gate hangs on megohms, so the charge
* that its coupling MIM starts with lasts microseconds. Each gate therefore
* starts at its own DC level, read from an operating point before each run,
* moved by 0.8 of its tank node's offset (the MIM's share of the gate's
* capacitance), so that it sits at that level once the tank swings about
* VDDC. With the gates so started, the core current averaged over whole
* periods stayed within 0.07% from 5 to 120 ns (report bench's run at tt),
* so the average is taken over 8 to 48 ns. The earlier start, the tank
* 0.3 V either side of VDDC with only the pair's gates moved by all of it,
* left each varactor gate's MIM charged for its tank node's 0.3 V offset.
.param pair_level = 0.45
.param var_level  = 0.7
.param mim_share  = 0.8
.ic v(xdut.tankp)={vdd + 0.035}  v(xdut.tankn)={vdd - 0.035}
+   v(xdut.xcore.gatep)={pair_level - 0.035*mim_share}
+   v(xdut.xcore.gaten)={pair_level + 0.035*mim_share}
+   v(xdut.xcore.xvar_gatep)={var_level + 0.035*mim_share}
+   v(xdut.xcore.xvar_gaten)={var_level - 0.035*mim_share}
.control
save i(VDDC) i(VDD12) i(VIB) v(ibias) v(xdut.xcore.bias) v(xdut.xcore.xvar_vgb)
+    v(xdut.tankp) v(xdut.tankn) v(divp) v(divn)
let worst = 0
let pin_worst = 0
* set before the loop so that they live in the constant plot, seen by every run
let switch_worst = 0
let current_worst = 0
let steady = 1
foreach c 0 15
  alterparam code = $c
  reset
  * the gates' own DC levels; the operating point does not apply .ic
  op
  let level_pair = v(xdut.xcore.bias)
  let level_var  = v(xdut.xcore.xvar_vgb)
  echo "gate_bias_v_code$c = $&level_pair"
  alterparam pair_level = $&level_pair
  alterparam var_level  = $&level_var
  reset
  tran 2p 48n 0 4p
  meas tran idd_core avg i(VDDC) from=8n to=48n
  meas tran idd_12 avg i(VDD12) from=8n to=48n
  meas tran idd_bias avg i(VIB) from=8n to=48n
  meas tran pin avg v(ibias) from=8n to=48n
  meas tran bias avg v(xdut.xcore.bias) from=8n to=48n

  * the two halves of the window must agree, or the run was not steady
  meas tran core_first avg i(VDDC) from=8n to=28n
  meas tran core_last avg i(VDDC) from=28n to=48n
  let drift = abs(core_first - core_last) / abs(core_last)
  if drift > 0.02
    echo "error: code $c core current drifts by more than 2% across the window"
    let steady = 0
  end
  * A dead tank idles near 0.14 mW in the core, so a run counts only with
  * the settled swing of the wake and stress rows on the tank in both halves
  * of the window, and with both dividers toggling. The results are zeroed
  * first, because a failed measure keeps an earlier run's value.
  let swing_first = 0
  let swing_last = 0
  let divp_edge = 0
  let divn_edge = 0
  let tank = v(xdut.tankp) - v(xdut.tankn)
  let half = @VLOAD[dc] / 2
  meas tran swing_first max tank from=8n to=28n
  meas tran swing_last max tank from=28n to=48n
  meas tran divp_edge when v(divp)=$&half rise=20 from=8n to=48n
  meas tran divn_edge when v(divn)=$&half rise=20 from=8n to=48n
  let swing = (swing_first + swing_last - abs(swing_first - swing_last)) / 2
  echo "tank_swing_v_code$c = $&swing"
  if swing < 0.5
    echo "error: code $c tank swings $&swing V, under the 0.5 V of a running oscillator"
    let steady = 0
  end
  if abs(swing_first - swing_last) > 0.02 * swing_last
    echo "error: code $c tank swing moves by more than 2% across the window"
    let steady = 0
  end
  if divp_edge = 0
    echo "error: code $c DIVP does not toggle 20 times in the window"
    let steady = 0
  end
  if divn_edge = 0
    echo "error: code $c DIVN does not toggle 20 times in the window"
    let steady = 0
  end

  let core_mw = -idd_core * @VDDC[dc] * 1e3
  let bias_mw = idd_bias * @VDD12[dc] * 1e3
  let rail12_mw = -idd_12 * @VDD12[dc] * 1e3
  let total = core_mw + bias_mw + rail12_mw
  echo "core_mw_code$c = $&core_mw"
  echo "vdd12_mw_code$c = $&rail12_mw"
  echo "ibias_mw_code$c = $&bias_mw"
  echo "total_mw_code$c = $&total"

  * IBIAS pin compliance, the pin against the bias node behind its switch
  let ibias_ua = idd_bias * 1e6
  let switch_mv = (pin - bias) * 1e3
  echo "ibias_pin_v_code$c = $&pin"
  echo "ibias_ua_code$c = $&ibias_ua"
  echo "ibias_switch_mv_code$c = $&switch_mv"
  if pin > pin_worst
    let pin_worst = pin
    let switch_worst = switch_mv
    let current_worst = ibias_ua
  end
  if total > worst
    let worst = total
  end
  destroy all
end
if steady > 0
  echo "total_mw = $&worst"
  echo "ibias_pin_v = $&pin_worst"
  echo "ibias_switch_mv = $&switch_worst"
  echo "ibias_ua = $&current_worst"
end
.endc
.end
