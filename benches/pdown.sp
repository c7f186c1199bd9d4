* pdown.sp : macro current in power-down with REFCLK running
* ============================================================================
* pdown.sp                power-down current with REFCLK toggling
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/core.sp
.include spice/analog.sp
* the sequencer's logic as the flow's netlist of kit cells (make flow)
.include spice/sequencer.sp
.include build/flow/sequencer_logic.sp
.include spice/skavco.sp
.include benches/mirror.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* the loads and the bias source have a rail of their own
VDDC    vddc   0  {vdd}
VDD12   vdd12  0  {vdd12}
VLOAD   vload  0  {vdd12}
XIB     ibias_src  vload  0  ibias_mirror
* zero-volt probe of the IBIAS pin current, inside the bench source
VIB     ibias_src  ibias  0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
VPD     pd_in      0  {vdd12}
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
* Loads
* ----------------------------------------------------------------------------
Xdivp   ckp    divp   vload  0  tspc
Xdivn   ckn    divn   vload  0  tspc
Xready  ready_load  ready  vload  0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Analysis and measures
* ----------------------------------------------------------------------------
* The first Newton pass from zero blew up at the slow, cold crossing once the
* buffers' first inverters were widened, and every later fallback then
* failed. Going straight to gmin stepping finds the same point.
.options noopiter

* 200 ns of settling, then the average over seven REFCLK periods
.tran 20p 420n 0 100p
.control
* the sequencer's latch, flops and outputs, which PD holds in reset
set state_nodes = ( xlogic.clock_gate_enable_latched xlogic.clock_gate_gated_clock
+                   xlogic.reset_sync_0_ xlogic.reset_sync_1_ xlogic.count_0_ xlogic.count_1_
+                   xlogic.count_2_ xlogic.count_3_ bufen_cell ready_cell )
save i(VDDC) i(VDD12) i(VIB) v(vdd12)
foreach node $state_nodes
  save v(xdut.xsequencer.$node)
end
run

* An operating point from the transient fallback can leave the latch or a
* flop undecided, so every state node must stay low for the whole run. A
* node missing from the netlist keeps the level at the rail and fails.
let state_max = 0
foreach node $state_nodes
  let level = v(vdd12)[0]
  let level = vecmax(v(xdut.xsequencer.$node))
  if level > state_max
    let state_max = level
  end
end
let state_limit = 0.1 * v(vdd12)[0]
if state_max > state_limit
  echo "error: a sequencer state node rose to $&state_max V in power-down"
  quit 1
end

meas tran i_core avg i(VDDC) from=200n to=418.75n
meas tran i_12 avg i(VDD12) from=200n to=418.75n
meas tran i_bias avg i(VIB) from=200n to=418.75n
let core_ua = -i_core * 1e6
let rail12_ua = -i_12 * 1e6
let bias_ua = i_bias * 1e6
let total = core_ua + rail12_ua + bias_ua
echo "vddc_ua = $&core_ua"
echo "vdd12_ua = $&rail12_ua"
echo "ibias_ua = $&bias_ua"
echo "idd_ua = $&total"
.endc
.end
