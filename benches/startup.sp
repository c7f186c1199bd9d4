* startup.sp : small-signal negative conductance of the pair over tank loss
* ============================================================================
* startup.sp              start-up margin of every code at VTUNE 0.2 V
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include benches/mirror.sp
.param code=15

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
* Device under test
* ----------------------------------------------------------------------------
* The core's blocks as in the core, with zero-volt probes in the pair's tank
* connections. The pair's current, coupling caps and gate resistors included,
* is the active admittance; all else on the tank is its loss.
Xpair    pairp  pairn  gatep  gaten  bias  cs  0                     pair
VPRP     tankp  pairp  0
VPRN     tankn  pairn  0
Xbias    ibias  bias   pd     pdb    vdd12 0                         bias
Xfooter  cs     pd     pdb    vdd12  0                               footer
Xarray   tankp  tankn  code0  code1  code2  code3  vddc  vdd12  0    array
Xvar     tankp  tankn  vtune  pd     vdd12  0                        varactor
XCFP     tankp  0  cap_cmim  w=13.2u  l=13.2u
XCFN     tankn  0  cap_cmim  w=13.2u  l=13.2u
Cw_tankp tankp  0  30f
Cw_tankn tankn  0  30f
Cw_gatep gatep  0  5f
Cw_gaten gaten  0  5f
Cw_cs    cs     0  20f
Cw_bias  bias   0  5f
Xcoil    tankp  tankn  vddc  coil
Cw_coilp tankp  0  15f
Cw_coiln tankn  0  15f
Xbufp    tankp  ckp  buf_en  vdd12  0  buffer
Xbufn    tankn  ckn  buf_en  vdd12  0  buffer

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Xdivp    ckp  divp  vdd12  0  tspc
Xdivn    ckn  divn  vdd12  0  tspc

* ----------------------------------------------------------------------------
* Differential test current
* ----------------------------------------------------------------------------
IAC      tankn  tankp  dc 0 ac 1

* ----------------------------------------------------------------------------
* Analysis and measures
* ----------------------------------------------------------------------------
.control
let worst = 1e9
let worst_code = -1
let codes = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  op
  let idle = i(VPRP)
  ac lin 401 1.6e9 3.6e9
  let vdiff = v(tankp) - v(tankn)
  let ytotal = 1 / vdiff
  let ypair = (i(VPRP) - i(VPRN)) / 2 / vdiff
  let gpair = -real(ypair)
  let gtank = real(ytotal) - real(ypair)
  let btotal = imag(ytotal)
  meas ac fres when btotal=0 cross=1
  meas ac g_active find gpair at=fres
  meas ac g_tank find gtank at=fres
  let ratio = g_active / g_tank
  let fres_ghz = fres / 1e9
  let gtank_ms = g_tank * 1e3
  let idle_ua = op1.idle * 1e6
  echo "code $c: fres_ghz=$&fres_ghz gtank_ms=$&gtank_ms ratio=$&ratio idle_ua=$&idle_ua"
  if ratio < worst
    let worst = ratio
    let worst_code = $c
  end
  destroy all
end
echo "gm_ratio = $&worst"
echo "worst_code = $&worst_code"
.endc
.end
