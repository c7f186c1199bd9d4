* ============================================================================
* powerup.sp              release after the supply ramp at code 15
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include spice/analog.sp
.include benches/mirror.sp

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* VDDC, VDD12, IBIAS and the control inputs rise from zero in 10 ns with PD
* high, and PD falls release_ns after the ramp, which each row sets. BUF_EN
* rises 423 ns after the release, where the sequencer raises it at tt.
.param wait_ns   = {release_ns}
.param ramp_s    = 10n
.param release_s = {ramp_s + wait_ns * 1n}
.param enable_s  = {release_s + 423n}
.param stop_s    = {release_s + 475n}
.param edge_s    = 50p

* 1 for the power-down operating point at full supply that sizes the
* excitation, 0 for the transient from zero
.param powered = 1

* ----------------------------------------------------------------------------
* Start-up excitation
* ----------------------------------------------------------------------------
* Placeholders only, set from the tank by the excitation block.
.param kick_ua        = 40
.param noise_sigma_ua = 1
.param noise_step     = 40p

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDC   vddc   0  PWL(0 {powered * vdd}   {ramp_s} {vdd})
VDD12  vdd12  0  PWL(0 {powered * vdd12} {ramp_s} {vdd12})
XIB    ibias  vdd12  0  ibias_mirror  start={powered}  rise={ramp_s}

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* PD follows VDD12 up
VPD    pd_in  0  PWL(0 {powered * vdd12} {ramp_s} {vdd12} {release_s} {vdd12} {release_s + edge_s} 0)
RPD    pd_in  pd  1k
VEN    en_in  0  PWL(0 0 {enable_s} 0 {enable_s + edge_s} {vdd12})
REN    en_in  buf_en  1k

* code 15 and VTUNE 0.2 V, the lowest frequency, rising with the rails
VC0    c0_in  0  PWL(0 {powered * vdd12} {ramp_s} {vdd12})
VC1    c1_in  0  PWL(0 {powered * vdd12} {ramp_s} {vdd12})
VC2    c2_in  0  PWL(0 {powered * vdd12} {ramp_s} {vdd12})
VC3    c3_in  0  PWL(0 {powered * vdd12} {ramp_s} {vdd12})
RC0    c0_in  code0  1k
RC1    c1_in  code1  1k
RC2    c2_in  code2  1k
RC3    c3_in  code3  1k
VVT    vt_in  0  PWL(0 {powered * 0.2} {ramp_s} 0.2)
RVT    vt_in  vtune  1k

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
* Tank excitation
* ----------------------------------------------------------------------------
* 1 mV differential kick at release, and the tank's thermal noise from 20 ns
* before it, as in the wake bench
IKICK   xdut.tankn  xdut.tankp  dc 0  ac 1  PULSE(0 {kick_ua*1u} {release_s} 1p 1p 9p 1 2)
VNOISE  noise  0  TRRANDOM(2 {noise_step} {release_s - 20n} {noise_sigma_ua} 0)
GNOISE  xdut.tankn  xdut.tankp  noise  0  1u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.csparam release_s = {release_s}
.csparam stop_s    = {stop_s}

* Step and tolerances are the wake bench's. On the release 1 us after the
* ramp at slow, a 20 ps cap halved the run time but moved t90 from 165.1 to
* 167.2 ns and the settled amplitude from 0.529 to 0.523 V, nearer the 0.5 V
* that it must reach.
.options reltol=1e-3 abstol=1e-11
.include benches/excitation.sp
.control
set wr_singlescale
set wr_vecnames

* ramp from zero
alterparam kick_ua = $kick_value
alterparam noise_sigma_ua = $sigma_value
alterparam noise_step = $step_value
alterparam powered = 0
reset
save v(xdut.tankp) v(xdut.tankn) v(pd) v(xdut.xcore.bias) v(xdut.xcore.gatep)
+    v(xdut.xcore.gaten) v(xdut.xcore.hold)

* The held noise values are breakpoints that cut the step, so they stop 200
* ns after release, as in the wake bench.
let noise_off = release_s + 200e-9
stop when time > $&noise_off
tran 5p $&stop_s 0 10p
alter @VNOISE[trrandom] = [ 2 1 0 0 0 ]
delete all
resume

* waveform on a 5 ps grid, without the repeated time points of the
* breakpoints
linearize v(xdut.tankp) v(xdut.tankn) v(pd) v(xdut.xcore.bias) v(xdut.xcore.gatep)
+    v(xdut.xcore.gaten) v(xdut.xcore.hold)
wrdata release.txt v(xdut.tankp) v(xdut.tankn) v(pd) v(xdut.xcore.bias) v(xdut.xcore.gatep)
+    v(xdut.xcore.gaten) v(xdut.xcore.hold)
.endc
.end
