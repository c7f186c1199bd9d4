tune: oscillation frequency of every code at both tuning ends
* ============================================================================
* tune.sp                 band coverage over codes and tuning
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include spice/analog.sp
.include benches/mirror.sp

.param code   = 15
.param tuning = 0.2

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
* Device under test
* ----------------------------------------------------------------------------
Xdut   vddc  vdd12  0  ibias  pd  buf_en  code0  code1  code2  code3  vtune  ckp  ckn  analog

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Xdivp  ckp  divp  vdd12  0  tspc
Xdivn  ckn  divn  vdd12  0  tspc

* ----------------------------------------------------------------------------
* Start near steady state
* ----------------------------------------------------------------------------
* Only the tank is held apart. The operating point under .ic then puts the
* bias node, pair gates and varactor gates at their own DC levels at every
* corner, and drives 35 mV / 7 ohm = 5 mA through the coil, close to its
* peak current in steady oscillation.
.ic v(xdut.tankp)={vdd + 0.035}  v(xdut.tankn)={vdd - 0.035}

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* 32 ns each, stored from 23 ns on. tune.py takes the frequency from the last
* 8 ns, checks that it has settled, and counts the dividers against it. At tt
* the frequency has settled by 24 ns: the 32 records of 40 ns, cut at 32 ns
* and read over 24 to 32 ns, moved fmin and fmax by under 0.004% and the
* overlap, divide ratio and duty cycle not at all.
* A 4 ps step reads a code about 2 MHz away from a 2 ps step, at half the
* run time.
.control
set wr_singlescale
set wr_vecnames
set ends    = ( lo  hi  )
set tunings = ( 0.2 0.9 )
save v(xdut.tankp) v(xdut.tankn) v(ckp) v(ckn) v(divp) v(divn)

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  foreach k 1 2
    alterparam tuning = $tunings[$k]
    reset
    tran 2p 32n 23n 4p
    wrdata tune_code{$c}_$ends[$k].dat v(xdut.tankp) v(xdut.tankn) v(ckp) v(ckn) v(divp) v(divn)
    destroy all
  end
end

* code 0, the steepest, at 0.1 V steps between the ends for its tuning gain
set mids  = ( 300 400 500 600 700 800 )
set midv  = ( 0.3 0.4 0.5 0.6 0.7 0.8 )
alterparam code = 0
foreach k 1 2 3 4 5 6
  alterparam tuning = $midv[$k]
  reset
  tran 2p 32n 23n 4p
  wrdata tune_code0_$mids[$k]mv.dat v(xdut.tankp) v(xdut.tankn)
  destroy all
end
.endc

.end
