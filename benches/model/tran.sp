model tran: steady swing and core current of the analog top
* ============================================================================
* tran.sp                 steady swing and core current, code 8
* ============================================================================
* benches/model.py fills in the words in capitals and runs this deck in the
* run folder. check.sp runs the same top at every code.

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include PROJECT_ROOT/spice/analog.sp
.include PROJECT_ROOT/benches/mirror.sp

.param code   = 8
.param tuning = 0.55

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDC   vddc   0  {vdd}
VDD12  vdd12  0  {vdd12}
XIB    ibias  vdd12  0  ibias_mirror

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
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
* Device under test and loads
* ----------------------------------------------------------------------------
Xdut   vddc  vdd12  0  ibias  pd  buf_en  code0  code1  code2  code3  vtune  ckp  ckn  analog
Xdivp  ckp  divp  vdd12  0  tspc
Xdivn  ckn  divn  vdd12  0  tspc

* ----------------------------------------------------------------------------
* Start near steady state
* ----------------------------------------------------------------------------
.ic v(xdut.tankp)={vdd + 0.035}  v(xdut.tankn)={vdd - 0.035}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The core current settles more slowly than the swing (1.4% across the last
* 15 ns of a 60 ns run at fast), so this run is 120 ns long and the model
* reads its last 15 ns, where it checks both for drift.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.gatep) v(xdut.xcore.gaten) i(VDDC)
tran 2p 120n 104n 4p
wrdata model_tran.dat v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.gatep) v(xdut.xcore.gaten) i(VDDC)
.endc

.end
