* func.sp : whole macro released by its sequencer, divider against tank
* ============================================================================
* func.sp                 whole-macro function at code 8, VTUNE 0.55 V
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/core.sp
.include spice/analog.sp
.include spice/sequencer.sp
.include spice/sequencer_rtl.sp
.include spice/skavco.sp
.include benches/mirror.sp

* output delay near the kit flop's clock-to-output time
.model sequencer_rtl d_cosim (simulation="ivlng"
+                             sim_args=["$ROOT/build/rtl/sequencer.vvp"]
+                             delay=200p)

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDC    vddc_in   0  {vdd}
RDDC    vddc_in   vddc  0.5
VDD12   vdd12_in  0  {vdd12}
RDD12   vdd12_in  vdd12  0.5
XIB     ibias  vdd12  0  ibias_mirror

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* PD is released at 20 ns, clear of a REFCLK edge
VPD     pd_in      0  pwl(0 {vdd12} 20n {vdd12} 20.05n 0)
RPD     pd_in      pd  1k
VREF    refclk_in  0  pulse(0 {vdd12} 5n 50p 50p 15.575n 31.25n)
RREF    refclk_in  refclk  1k
VVT     vt_in      0  0.55
RVT     vt_in      vtune  1k
VC0     c0_in      0  0
VC1     c1_in      0  0
VC2     c2_in      0  0
VC3     c3_in      0  {vdd12}
RC0     c0_in      code0  1k
RC1     c1_in      code1  1k
RC2     c2_in      code2  1k
RC3     c3_in      code3  1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut    vddc  vdd12  0  ibias  pd  refclk  code0  code1  code2  code3  vtune  ckp  ckn  ready  skavco

* ----------------------------------------------------------------------------
* Start-up kick
* ----------------------------------------------------------------------------
* 40 uA for 10 ps is 0.4 fC, about 1 mV across the tank's 0.4 pF
* differential capacitance. It comes 80 ns after release, once the bias node
* has settled (77 ns at slow in the wake bench) and before the growth from the
* release's own residue of a few microvolts (near 140 ns at slow), so the
* growth starts from the kick (note on the start-up kick before the bias).
IKICK   xdut.xanalog.tankn  xdut.xanalog.tankp  PULSE(0 40u 100n 1p 1p 9p 1 2)

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Xdivp   ckp    divp   vdd12  0  tspc
Xdivn   ckn    divn   vdd12  0  tspc
Xready  ready_load  ready  vdd12  0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* READY rises 485 ns after release, on the REFCLK count, and the divider is
* measured from 20 ns after READY to the end, over 75 ns. At tt, a 700 ns run
* whose window was cut to end anywhere from 680 down to 580 ns read the same
* tank and divider frequencies to 1 kHz.
* The figures are counts and times of the logic, and the divider against the
* tank in the same run, so the step is capped at 8 ps, as in the wake bench,
* with reltol 1e-3 in this deck alone, which lets the step reach its cap.
* The edges of the logic and the dividers still set their own steps through
* the truncation error. With a 4 ps cap and reltol 1e-4, the run at tt read
* the same BUF_EN and READY times and divide ratio; see the note on bench run
* times for the tank frequency it read.
.options reltol=1e-3
.tran 4p 600n 0 8p
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xanalog.tankp) v(xdut.xanalog.tankn) v(divp) v(ready) v(xdut.buf_en)
run
wrdata func.txt v(xdut.xanalog.tankp) v(xdut.xanalog.tankn) v(divp) v(ready) v(xdut.buf_en)
.endc
.end
