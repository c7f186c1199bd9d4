* ============================================================================
* startup_common.sp       start-up supplies, test current and measurement
* ============================================================================
* Shared by the start-up decks of the macro and of the core alone. The
* including deck names its tank holder Xdut, with the core inside as xcore.
.param code = 15

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
VDDC   vddc   0  {vdd}
VDD12  vdd12  0  {vdd12}
XIB    ibias  vdd12  0  ibias_mirror
VPD    pd_in  0  0
RPD    pd_in  pd  1k
VEN    en_in  0  {vdd12}
REN    en_in  buf_en  1k
VVT    vt_in  0  0.2
RVT    vt_in  vtune  1k
VC0    c0_in  0  {vdd12*(code - 2*floor(code/2))}
VC1    c1_in  0  {vdd12*(floor(code/2) - 2*floor(code/4))}
VC2    c2_in  0  {vdd12*(floor(code/4) - 2*floor(code/8))}
VC3    c3_in  0  {vdd12*floor(code/8)}
RC0    c0_in  code0  1k
RC1    c1_in  code1  1k
RC2    c2_in  code2  1k
RC3    c3_in  code3  1k

* ----------------------------------------------------------------------------
* Differential test current
* ----------------------------------------------------------------------------
* into the core's tank ports, where the coil and the buffers join them
IAC    xdut.tankn  xdut.tankp  dc 0  ac 1

* ----------------------------------------------------------------------------
* Analysis and measures
* ----------------------------------------------------------------------------
* Each code is run twice with PD low, once biased and once with the bench's
* IBIAS reference cut to zero, so that only the pair's bias changes. The coil,
* buffers and the rest of the core load both runs alike, so the difference of
* the real parts is the pair's active conductance and the unbiased real part
* is the whole tank loss, both read where the biased tank resonates.
.control
let worst = 1e9
let worst_code = -1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset

  * biased
  op
  let idle = -i(VDDC) / 2
  set idle_plot = $curplot
  ac lin 401 1.6e9 3.6e9
  let ybiased = 1 / (v(xdut.tankp) - v(xdut.tankn))
  set biased_plot = $curplot

  * reference cut
  alter i.xib.iref dc = 0
  op
  let bias_off = v(xdut.xcore.bias)
  set off_plot = $curplot
  ac lin 401 1.6e9 3.6e9
  let yoff = 1 / (v(xdut.tankp) - v(xdut.tankn))
  let yon = {$biased_plot}.ybiased
  let b_on = imag(yon)
  let g_pair = real(yoff) - real(yon)
  let g_loss = real(yoff)
  meas ac fres when b_on=0 cross=1
  meas ac g_active find g_pair at=fres
  meas ac g_tank find g_loss at=fres

  let ratio = g_active / g_tank
  let fres_ghz = fres / 1e9
  let gactive_ms = g_active * 1e3
  let gtank_ms = g_tank * 1e3
  let idle_ua = {$idle_plot}.idle * 1e6
  let bias_off_mv = {$off_plot}.bias_off * 1e3
  echo "code $c: fres_ghz=$&fres_ghz gactive_ms=$&gactive_ms gtank_ms=$&gtank_ms ratio=$&ratio idle_ua=$&idle_ua bias_off_mv=$&bias_off_mv"
  if ratio < worst
    let worst = ratio
    let worst_code = $c
  end
  destroy all
end
echo "gm_ratio = $&worst"
echo "worst_code = $&worst_code"
.endc
