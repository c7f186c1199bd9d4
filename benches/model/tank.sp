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
.include PROJECT_ROOT/spice/analog.sp
.include PROJECT_ROOT/benches/mirror.sp

.param code   = 0
.param tuning = 0.55

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
VDDC   vddc    0  {vdd}
VDD12  vdd12   0  {vdd12}
XIB    ibias   vdd12  0  ibias_mirror
VPD    pd_in   0  0
RPD    pd_in   pd      1k
VEN    en_in   0  {vdd12}
REN    en_in   buf_en  1k
VVT    vt_in   0  {tuning}
RVT    vt_in   vtune   1k
VC0    c0_in   0  {vdd12*(code - 2*floor(code/2))}
VC1    c1_in   0  {vdd12*(floor(code/2) - 2*floor(code/4))}
VC2    c2_in   0  {vdd12*(floor(code/4) - 2*floor(code/8))}
VC3    c3_in   0  {vdd12*floor(code/8)}
RC0    c0_in   code0   1k
RC1    c1_in   code1   1k
RC2    c2_in   code2   1k
RC3    c3_in   code3   1k

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
* the analog top with the dividers as its load; the test sources reach its
* tank nodes by their hierarchical names
Xdut   vddc  vdd12  0  ibias  pd  buf_en  code0  code1  code2  code3  vtune  ckp  ckn  analog
Xdivp  ckp   divp   vdd12  0  tspc
Xdivn  ckn   divn   vdd12  0  tspc

* ----------------------------------------------------------------------------
* Test sources
* ----------------------------------------------------------------------------
* 1 A into TANKP and out of TANKN for the differential mode, 1 A into each
* node for the common mode
ITEST  xdut.tankn  xdut.tankp  dc 0  ac 0
ICMP   0      xdut.tankp  dc 0  ac 0
ICMN   0      xdut.tankn  dc 0  ac 0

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
  let z = v(xdut.tankp) - v(xdut.tankn)
  let zr = real(z)
  let zi = imag(z)
  echo "tank dm $c 0.55 FREQUENCY $&zr $&zi"
  destroy all
  alter ITEST ac = 0
  alter ICMP ac = 1
  alter ICMN ac = 1
  ac lin 1 CM_FREQUENCY CM_FREQUENCY
  let z = v(xdut.tankp)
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
let ratio = abs(v(VARACTOR_GATE) - v(vtune)) / abs(v(xdut.tankp))
echo "varactor_gate_ratio $&ratio"
destroy all

foreach v $sweep
  alterparam tuning = $v
  reset
  alter ITEST ac = 1
  ac lin 1 FREQUENCY FREQUENCY
  let z = v(xdut.tankp) - v(xdut.tankn)
  let zr = real(z)
  let zi = imag(z)
  echo "tank dm 8 $v FREQUENCY $&zr $&zi"
  destroy all
end
.endc

.end
