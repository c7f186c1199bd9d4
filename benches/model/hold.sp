model hold: tank admittance with one node held a step either side
* ============================================================================
* hold.sp                 tank admittance with a node held off its level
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
* Holds
* ----------------------------------------------------------------------------
* One per node that moves the frequency: a 1 H choke from an ideal source,
* behind 1e15 ohm until a run lowers it to 1 mohm. Closed, it holds the
* node's DC level for the operating point alone and is open at the carrier.
HOLD_ELEMENTS

* ----------------------------------------------------------------------------
* Test source
* ----------------------------------------------------------------------------
ITEST  xdut.tankn  xdut.tankp  dc 0  ac 1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Each point first reads every node's own level, then reruns .ac with the
* held nodes closed. Each line printed is "hold NODE STEP CODE VTUNE
* FREQUENCY RE IM" of the differential impedance, coil included; STEP is up
* or down. A pair's other node is held at its own level, since the feed or
* switch between them would otherwise carry the step across.
.control
HOLD_RUNS
.endc

.end
