* stress.sp : oxide stress from release to power-down entry
* ============================================================================
* stress.sp               peak voltages across thin-oxide devices
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include spice/analog.sp
.include benches/mirror.sp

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
* Release at 10 ns with code 0. BUF_EN rises 423 ns later, when the sequencer
* raises it into the settled tank, code 15 follows at 500 ns, and power-down
* at 590 ns resets BUF_EN 0.3 ns behind PD, the sequencer's reset path.
* stress.py reads the swing at code 15 from 55 to 85 ns after the change.
* It settles to 0.01% within 40 ns at fast, and at slow, where it still
* creeps, it reads 0.04% below a window from 90 to 125 ns.
* VTUNE at 0.2 V puts the largest swing across the varactors.
VPD     pd_in   0  pwl(0 {vdd12} 10n {vdd12} 10.05n 0 590n 0 590.05n {vdd12})
RPD     pd_in   pd  1k
VEN     en_in   0  pwl(0 0 433n 0 433.05n {vdd12} 590.3n {vdd12} 590.35n 0)
REN     en_in   buf_en  1k
VVT     vt_in   0  0.2
RVT     vt_in   vtune  1k
VCODE   c_in    0  pwl(0 0 500n 0 500.05n {vdd12})
RC0     c_in    code0  1k
RC1     c_in    code1  1k
RC2     c_in    code2  1k
RC3     c_in    code3  1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut    vddc  vdd12  0  ibias  pd  buf_en  code0  code1  code2  code3  vtune  ckp  ckn  analog

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Xdivp   ckp  divp  vdd12  0  tspc
Xdivn   ckn  divn  vdd12  0  tspc

* ----------------------------------------------------------------------------
* Start-up kick
* ----------------------------------------------------------------------------
* 40 uA for 10 ps is 0.4 fC, about 1 mV across the tank's 0.4 pF
* differential capacitance. It comes 80 ns after release, once the bias node
* has settled (77 ns at slow in the wake bench) and before the growth from the
* release's own residue of a few microvolts (near 140 ns at slow), so the
* growth starts from the kick (note on the start-up kick before the bias).
IKICK   xdut.tankn  xdut.tankp  PULSE(0 40u 90n 1p 1p 9p 1 2)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 2p 610n 0 4p
.control
save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.gatep) v(xdut.xcore.gaten)
+ v(xdut.xcore.cs) v(xdut.xcore.xfooter_gate) v(vtune)
+ v(xdut.xcore.xvar_gatep) v(xdut.xcore.xvar_gaten)
+ v(xdut.xcore.xarray_gate0) v(xdut.xcore.xarray_sw0p) v(xdut.xcore.xarray_sw0n)
+ v(xdut.xcore.xarray_gate1) v(xdut.xcore.xarray_sw1p) v(xdut.xcore.xarray_sw1n)
+ v(xdut.xcore.xarray_gate2) v(xdut.xcore.xarray_sw2p) v(xdut.xcore.xarray_sw2n)
+ v(xdut.xcore.xarray_gate3) v(xdut.xcore.xarray_sw3p) v(xdut.xcore.xarray_sw3n)
+ v(xdut.bufgatep) v(xdut.xbufp.out1) v(xdut.xbufp.head) v(xdut.xbufp.foot)
+ v(xdut.xbufp.tie) v(xdut.xbufp.enb) v(xdut.xbufp.active) v(xdut.xbufp.comp)
+ v(xdut.xbufp.nor) v(xdut.xbufp.head2) v(xdut.xbufp.drive)
+ v(xdut.bufgaten) v(xdut.xbufn.out1) v(xdut.xbufn.head) v(xdut.xbufn.foot)
+ v(xdut.xbufn.tie) v(xdut.xbufn.enb) v(xdut.xbufn.active) v(xdut.xbufn.comp)
+ v(xdut.xbufn.nor) v(xdut.xbufn.head2) v(xdut.xbufn.drive)
+ v(ckp) v(ckn) v(buf_en) v(pd) v(vdd12)
run

* larger of two values is (a + b + |a - b|) / 2

* pair
let vgs = vecmax(abs(v(xdut.xcore.gatep) - v(xdut.xcore.cs)))
let next = vecmax(abs(v(xdut.xcore.gaten) - v(xdut.xcore.cs)))
let vgs = (vgs + next + abs(vgs - next)) / 2
let vds = vecmax(abs(v(xdut.tankp) - v(xdut.xcore.cs)))
let next = vecmax(abs(v(xdut.tankn) - v(xdut.xcore.cs)))
let vds = (vds + next + abs(vds - next)) / 2
let vgd = vecmax(abs(v(xdut.xcore.gatep) - v(xdut.tankp)))
let next = vecmax(abs(v(xdut.xcore.gaten) - v(xdut.tankn)))
let vgd = (vgd + next + abs(vgd - next)) / 2
echo "vgs_peak_v = $&vgs"
echo "vds_peak_v = $&vds"
echo "vgd_pair_v = $&vgd"

* array switches, gate to either side of the channel
let arr = vecmax(abs(v(xdut.xcore.xarray_gate0) - v(xdut.xcore.xarray_sw0p)))
let next = vecmax(abs(v(xdut.xcore.xarray_gate0) - v(xdut.xcore.xarray_sw0n)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray_gate1) - v(xdut.xcore.xarray_sw1p)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray_gate1) - v(xdut.xcore.xarray_sw1n)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray_gate2) - v(xdut.xcore.xarray_sw2p)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray_gate2) - v(xdut.xcore.xarray_sw2n)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray_gate3) - v(xdut.xcore.xarray_sw3p)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray_gate3) - v(xdut.xcore.xarray_sw3n)))
let arr = (arr + next + abs(arr - next)) / 2
echo "vgs_array_v = $&arr"

* varactors, gate to VTUNE
let var = vecmax(abs(v(xdut.xcore.xvar_gatep) - v(vtune)))
let next = vecmax(abs(v(xdut.xcore.xvar_gaten) - v(vtune)))
let var = (var + next + abs(var - next)) / 2
echo "vgs_varactor_v = $&var"

* footer, gate to drain and to source
let foot = vecmax(abs(v(xdut.xcore.xfooter_gate) - v(xdut.xcore.cs)))
let next = vecmax(abs(v(xdut.xcore.xfooter_gate)))
let foot = (foot + next + abs(foot - next)) / 2
echo "vgs_footer_v = $&foot"

* buffers, every terminal pair of every device
* Each entry of the two lists names one side of a pair that some device of
* the buffer holds between its terminals, zero standing for VSS.
set first  = ( gate   gate   gate   gate   gate   gate   gate   en     en     enb )
set first  = ( $first en     enb    active active active head   out1   head   foot   out1 )
set first  = ( $first foot   enb    active enb    tie    active comp   nor    head2  head2 )
set first  = ( $first nor    head2  nor    enb    enb    drive  drive  drive  drive  out )
set first  = ( $first out )
set second = ( out1   head   vdd12  foot   zero   enb    tie    enb    vdd12  vdd12 )
set second = ( $second zero   zero   enb    vdd12  zero   out1   vdd12  vdd12  out1   zero )
set second = ( $second zero   head   foot   tie    zero   comp   vdd12  out1   out1   nor )
set second = ( $second vdd12  vdd12  zero   head2  nor    nor    vdd12  zero   out    vdd12 )
set second = ( $second zero )
let buf = 0
let input = 0
foreach side p n
  let gate   = v(xdut.bufgate{$side})
  let out1   = v(xdut.xbuf{$side}.out1)
  let head   = v(xdut.xbuf{$side}.head)
  let foot   = v(xdut.xbuf{$side}.foot)
  let tie    = v(xdut.xbuf{$side}.tie)
  let enb    = v(xdut.xbuf{$side}.enb)
  let active = v(xdut.xbuf{$side}.active)
  let comp   = v(xdut.xbuf{$side}.comp)
  let nor    = v(xdut.xbuf{$side}.nor)
  let head2  = v(xdut.xbuf{$side}.head2)
  let drive  = v(xdut.xbuf{$side}.drive)
  let out    = v(ck{$side})
  let en     = v(buf_en)
  let vdd12  = v(vdd12)
  let zero   = 0 * time
  let k = 1
  while k <= 41
    let next = vecmax(abs($first[$&k] - $second[$&k]))
    let buf = (buf + next + abs(buf - next)) / 2
    if k <= 7
      let input = (input + next + abs(input - next)) / 2
    end
    let k = k + 1
  end
end
echo "vgs_buffer_v = $&buf"
echo "vgs_buffer_input_v = $&input"

* CKP and CKN held low while the tank runs before BUF_EN rises
meas tran ckp_off max v(ckp) from=10n to=432n
meas tran ckn_off max v(ckn) from=10n to=432n
let ck_off = (ckp_off + ckn_off + abs(ckp_off - ckn_off)) / 2
echo "ck_disabled_max_v = $&ck_off"

* Peaks only count from a running oscillator, so stress.py checks the steady
* amplitude at both codes. The record is resampled because ngspice repeats
* time points at breakpoints.
set wr_singlescale
set wr_vecnames
linearize v(xdut.tankp) v(xdut.tankn)
wrdata stress.txt v(xdut.tankp) v(xdut.tankn)
.endc
.end
