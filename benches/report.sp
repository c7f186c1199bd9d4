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
* Only the tank is held apart, so the operating point sets every bias. The
* 35 mV across each 7 ohm coil half starts the coil near its peak current.
.ic v(xdut.tankp)={supply + 0.035}  v(xdut.tankn)={supply - 0.035}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* 40 ns each, stored from 24 ns on. report.py measures over the last 15 ns.
.control
set wr_singlescale
set wr_vecnames
set ends    = ( lo  hi  )
set tunings = ( 0.2 0.9 )
save v(xdut.tankp) v(xdut.tankn) i(VDDC) i(VDD12) i(VIB)

* band edges
foreach c 0 8 15
  alterparam code = $c
  foreach k 1 2
    alterparam tuning = $tunings[$k]
    reset
    tran 2p 40n 24n 4p
    wrdata report_code{$c}_$ends[$k].dat v(xdut.tankp) v(xdut.tankn)
    destroy all
  end
end

* swing and power at mid tune
* The core current still drifts by about 2% until 80 ns, so this run is
* 120 ns long and its last 15 ns are measured.
alterparam code = 8
alterparam tuning = 0.55
reset
tran 2p 120n 80n 4p
wrdata report_code8_mid.dat v(xdut.tankp) v(xdut.tankn) i(VDDC) i(VDD12) i(VIB)
destroy all

* VDD12 pushing, IBIAS sensitivity and tuning gain at mid tune
* Each is a step of 50 mV, 4 uA or 50 mV either side of mid tune. The
* logic inputs ride on VDD12, as they do in the macro.
alterparam step = 0.05
reset
tran 2p 40n 24n 4p
wrdata report_rail_high.dat v(xdut.tankp) v(xdut.tankn)
destroy all

alterparam step = -0.05
reset
tran 2p 40n 24n 4p
wrdata report_rail_low.dat v(xdut.tankp) v(xdut.tankn)
destroy all
alterparam step = 0

alterparam current = 44u
reset
tran 2p 40n 24n 4p
wrdata report_current_high.dat v(xdut.tankp) v(xdut.tankn)
destroy all

alterparam current = 36u
reset
tran 2p 40n 24n 4p
wrdata report_current_low.dat v(xdut.tankp) v(xdut.tankn)
destroy all
alterparam current = 40u

alterparam tuning = 0.60
reset
tran 2p 40n 24n 4p
wrdata report_tune_high.dat v(xdut.tankp) v(xdut.tankn)
destroy all

alterparam tuning = 0.50
reset
tran 2p 40n 24n 4p
wrdata report_tune_low.dat v(xdut.tankp) v(xdut.tankn)
destroy all
alterparam tuning = 0.55

* VDDC pushing
alterparam supply = 0.30
reset
tran 2p 40n 24n 4p
wrdata report_push_high.dat v(xdut.tankp) v(xdut.tankn)
destroy all

alterparam supply = 0.26
reset
tran 2p 40n 24n 4p
wrdata report_push_low.dat v(xdut.tankp) v(xdut.tankn)
destroy all
.endc

.end
