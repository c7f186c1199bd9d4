model fm: noise at the offset on the nodes that move the frequency
* ============================================================================
* fm.sp                   node noise at the offset, core at its DC point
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

.param code   = 8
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
* Test source
* ----------------------------------------------------------------------------
* .noise needs an input; only the output densities are read.
ITEST  xdut.tankn  xdut.tankp  dc 0  ac 1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Each line printed is "fm_noise CODE VTUNE NODE OFFSET DENSITY", the density
* in V/sqrt(Hz). NODE is a node of the core, or the difference of a pair's
* two nodes. KLU breaks .noise, so the default solver stays.
.control
FM_RUNS
.endc

.end
