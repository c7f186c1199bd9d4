model tank: differential and common-mode admittance of the tank at its DC point
* ============================================================================
* tank.sp                 tank admittance per code and varactor C-V
* ============================================================================
* benches/model.py fills in the words in capitals and runs this deck in the
* run folder.

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include PROJECT_ROOT/benches/mirror.sp

.param code   = 0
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
* Test sources
* ----------------------------------------------------------------------------
* 1 A into TANKP and out of TANKN for the differential mode, 1 A into each
* node for the common mode
ITEST  tankn  tankp  dc 0  ac 0
ICMP   0      tankp  dc 0  ac 0
ICMN   0      tankn  dc 0  ac 0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Each line printed is "tank MODE CODE VTUNE FREQUENCY RE IM" of the
* impedance that the sources see, coil included.
.control
set dm_codes = ( 0 1 2 4 8 )
set sweep    = ( VTUNE_SWEEP )

foreach c $dm_codes
  alterparam code = $c
  reset
  alter ITEST ac = 1
  alter ICMP ac = 0
  alter ICMN ac = 0
  ac lin 1 FREQUENCY FREQUENCY
  let z = v(tankp) - v(tankn)
  let zr = real(z)
  let zi = imag(z)
  echo "tank dm $c 0.55 FREQUENCY $&zr $&zi"
  destroy all
  alter ITEST ac = 0
  alter ICMP ac = 1
  alter ICMN ac = 1
  ac lin 1 CM_FREQUENCY CM_FREQUENCY
  let z = v(tankp)
  let zr = real(z)
  let zi = imag(z)
  echo "tank cm $c 0.55 CM_FREQUENCY $&zr $&zi"
  destroy all
end

* varactor gate swing over the tank swing, code 8, mid tune
alterparam code = 8
reset
alter ITEST ac = 1
alter ICMP ac = 0
alter ICMN ac = 0
ac lin 1 FREQUENCY FREQUENCY
let ratio = abs(v(VARACTOR_GATE) - v(vtune)) / abs(v(tankp))
echo "varactor_gate_ratio $&ratio"
destroy all

foreach v $sweep
  alterparam tuning = $v
  reset
  alter ITEST ac = 1
  ac lin 1 FREQUENCY FREQUENCY
  let z = v(tankp) - v(tankn)
  let zr = real(z)
  let zi = imag(z)
  echo "tank dm 8 $v FREQUENCY $&zr $&zi"
  destroy all
end
.endc

.end
