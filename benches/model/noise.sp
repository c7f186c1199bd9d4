model noise: noise at the tank port at an operating point of the pair
* ============================================================================
* noise.sp                tank-port noise at an operating point
* ============================================================================
* benches/model.py fills in the words in capitals and runs this deck in the
* run folder.

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include PROJECT_ROOT/benches/mirror.sp

.param code   = 8
.param tuning = 0.55

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
VDDC   vddc    0  {vdd}
VDD12  vdd12   0  {vdd12}
XIB    ibias   vdd12  0  ibias_mirror
VPD    pd      0  0
VEN    buf_en  0  {vdd12}
VVT    vtune   0  {tuning}
VC0    code0   0  {vdd12*(code - 2*floor(code/2))}
VC1    code1   0  {vdd12*(floor(code/2) - 2*floor(code/4))}
VC2    code2   0  {vdd12*(floor(code/4) - 2*floor(code/8))}
VC3    code3   0  {vdd12*floor(code/8)}

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
* The analog top's core, coil, buffers and coil-feed wiring, with the
* dividers as the buffers' load, so the test sources reach the tank nodes.
Xcore  tankp  tankn  vddc  vdd12  0  ibias  pd  code0  code1  code2  code3  vtune  core
Xcoil  tankp  tankn  vddc  coil
Xbufp  tankp  ckp  buf_en  vdd12  0  buffer
Xbufn  tankn  ckn  buf_en  vdd12  0  buffer
Cwp    tankp  0    15f
Cwn    tankn  0    15f
Xdivp  ckp    divp  vdd12  0  tspc
Xdivn  ckn    divn  vdd12  0  tspc

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* Empty at the DC point. At a point of the cycle, 1 H chokes from ideal
* sources hold the pair's gates and drains at their transient values for
* the operating point alone; they are open at the carrier and make no noise.
OPERATING_POINT

* ----------------------------------------------------------------------------
* Test source
* ----------------------------------------------------------------------------
ITEST  tankn  tankp  dc 0  ac 1

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* KLU breaks .noise, so the default solver stays.
.control
op
let gate_p  = v(xcore.gatep)
let gate_n  = v(xcore.gaten)
let drain_p = v(tankp)
let drain_n = v(tankn)
echo "point $&gate_p $&gate_n $&drain_p $&drain_n"
noise v(tankp, tankn) ITEST lin 1 FREQUENCY FREQUENCY
setplot noise1
let total_in  = inoise_spectrum
let total_out = onoise_spectrum
echo "noise_total $&total_in $&total_out"
.endc

.end
