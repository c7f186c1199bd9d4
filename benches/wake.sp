* ============================================================================
* wake.sp                 wake-up from power-down release at code 15
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include spice/analog.sp
.include benches/mirror.sp

* ----------------------------------------------------------------------------
* Start-up excitation
* ----------------------------------------------------------------------------
* Placeholders only. The control block sizes all three from the tank's own .ac
* and .noise with PD high, then sets them with alterparam before the transient.
.param kick_ua        = 40
.param noise_sigma_ua = 1
.param noise_step     = 40p

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDC   vddc   0  {vdd}
VDD12  vdd12  0  {vdd12}
XIB    ibias  vdd12  0  ibias_mirror

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* PD released at 20 ns
VPD    pd_in  0  PULSE({vdd12} 0 20n 50p 50p 1 2)
RPD    pd_in  pd  1k

* BUF_EN rises 423 ns after release, where the function bench's sequencer
* raises it at tt (14th REFCLK edge, 422.92 ns), so the buffers and dividers
* stay static through the growth as in the macro's own sequence.
VEN    en_in  0  PULSE(0 {vdd12} 443n 50p 50p 1 2)
REN    en_in  buf_en  1k

* code 15 and VTUNE 0.2 V, the lowest frequency
VC0    c0_in  0  {vdd12}
VC1    c1_in  0  {vdd12}
VC2    c2_in  0  {vdd12}
VC3    c3_in  0  {vdd12}
RC0    c0_in  code0  1k
RC1    c1_in  code1  1k
RC2    c2_in  code2  1k
RC3    c3_in  code3  1k
VVT    vt_in  0  0.2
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
* IKICK carries the 1 A test current of .ac and .noise, and in the transient
* a 10 ps pulse at release that steps the differential tank voltage by 1 mV.
* Its charge is 1 mV times the differential capacitance, which the control
* block takes from the susceptance slope (0.40 to 0.45 pF over the corners,
* so 40 to 45 uA for 10 ps).
IKICK   xdut.tankn  xdut.tankp  dc 0  ac 1  PULSE(0 {kick_ua*1u} 20n 1p 1p 9p 1 2)
* Transient devices are silent, so the tank's own thermal noise is added as
* a seeded held gaussian current. trnoise would ignore the seed, and
* TRRANDOM in a current source stopped drawing new values after a few
* nanoseconds here, so a voltage source drives a 1 uA/V transconductance.
VNOISE  noise  0  TRRANDOM(2 {noise_step} 0 {noise_sigma_ua} 0)
GNOISE  xdut.tankn  xdut.tankp  noise  0  1u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* KLU must stay off, because it breaks .noise.
* The step is limited by the truncation error at reltol 1e-4, and 1e-3
* lets it reach its cap. On one seed at slow, with the earlier 10 um
* replica, the two read the same t90
* (132.25 and 132.24 ns) and final amplitude (0.5492 and 0.5488 V), and the
* looser one ran 22% faster. With the drawn buffers, 4 of the 20 mismatch
* seeds at slow stopped at the release's breakpoint (timestep too small on
* VDD12's branch current) at the default abstol of 1 pA; 10 pA lets them
* through and is far below the tank's 0.35 uA of noise current.
.options reltol=1e-3 abstol=1e-11
.include benches/excitation.sp
.control
set wr_singlescale
set wr_vecnames

* release transient
alterparam kick_ua = $kick_value
alterparam noise_sigma_ua = $sigma_value
alterparam noise_step = $step_value
reset
save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.bias) v(xdut.xcore.gatep)
+    v(xdut.xcore.gaten) v(ibias) v(vddc) v(vdd12)
* a 10 ps step still gives over 40 points a period at 2.4 GHz; the settled
* window runs from 435 to 465 ns after the release at 20 ns, once the step
* that BUF_EN leaves on the swing at 443 ns has settled (to 0.01% by 452 ns
* at slow)
* The tank noise decides where the growth starts, in the first tens of
* nanoseconds after release; 200 ns after release the slowest run seen so
* far (162 ns to 90% with the kick alone) has passed 90%, and a slower die has
* grown far above the noise. The held values then stop, because each one is
* a breakpoint that cuts the step: the noise costs a third of the run time.
* At slow on the nominal die, stopping it read t90 136.80 ns and 0.5395 V
* against 136.79 ns and 0.5389 V with it held to the end, in 80% of the time.
* Stopping them earlier, once TANKP stood 20 mV above VDDC, kept t90 to
* 0.01 ns and saved 5% of the run, but moved gate_settle_ns by up to 0.34%
* on the mismatch samples, whose gate mean still carries the noise then.
stop when time > 220n
tran 5p 495n 0 10p
alter @VNOISE[trrandom] = [ 2 1 0 0 0 ]
delete all
resume
meas tran ibias_pin_v find v(ibias) at=19.9n

* waveform on a 5 ps grid
* The raw record repeats time points at the release breakpoint, which the
* waveform reader refuses, so the vectors are resampled before writing.
linearize v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.bias) v(xdut.xcore.gatep)
+    v(xdut.xcore.gaten) v(ibias) v(vddc) v(vdd12)
wrdata wake.txt v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.bias) v(xdut.xcore.gatep)
+    v(xdut.xcore.gaten) v(ibias) v(vddc) v(vdd12)
.endc
.end
