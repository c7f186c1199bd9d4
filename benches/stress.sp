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
* release at 10 ns with code 0, code 15 from 200 ns, power-down at 330 ns.
* VTUNE at 0.2 V puts the largest swing across the varactors.
VPD     pd_in   0  pwl(0 {vdd12} 10n {vdd12} 10.05n 0 330n 0 330.05n {vdd12})
RPD     pd_in   pd  1k
VEN     en_in   0  pwl(0 0 10n 0 10.05n {vdd12})
REN     en_in   buf_en  1k
VVT     vt_in   0  0.2
RVT     vt_in   vtune  1k
VCODE   c_in    0  pwl(0 0 200n 0 200.05n {vdd12})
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
* 40 uA for 10 ps at release is 0.4 fC, about 1 mV across the tank's 0.4 pF
* differential capacitance.
IKICK   xdut.tankn  xdut.tankp  PULSE(0 40u 10n 1p 1p 9p 1 2)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.tran 2p 380n 0 4p
.control
save v(xdut.tankp) v(xdut.tankn) v(xdut.xcore.gatep) v(xdut.xcore.gaten)
+ v(xdut.xcore.cs) v(xdut.xcore.xfooter.gate) v(vtune)
+ v(xdut.xcore.xvar.gatep) v(xdut.xcore.xvar.gaten)
+ v(xdut.xcore.xarray.gate0) v(xdut.xcore.xarray.sw0p) v(xdut.xcore.xarray.sw0n)
+ v(xdut.xcore.xarray.gate1) v(xdut.xcore.xarray.sw1p) v(xdut.xcore.xarray.sw1n)
+ v(xdut.xcore.xarray.gate2) v(xdut.xcore.xarray.sw2p) v(xdut.xcore.xarray.sw2n)
+ v(xdut.xcore.xarray.gate3) v(xdut.xcore.xarray.sw3p) v(xdut.xcore.xarray.sw3n)
+ v(xdut.xbufp.gate) v(xdut.xbufp.x1.out1) v(xdut.xbufp.x1.head)
+ v(xdut.xbufn.gate) v(xdut.xbufn.x1.out1) v(xdut.xbufn.x1.head)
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
let arr = vecmax(abs(v(xdut.xcore.xarray.gate0) - v(xdut.xcore.xarray.sw0p)))
let next = vecmax(abs(v(xdut.xcore.xarray.gate0) - v(xdut.xcore.xarray.sw0n)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray.gate1) - v(xdut.xcore.xarray.sw1p)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray.gate1) - v(xdut.xcore.xarray.sw1n)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray.gate2) - v(xdut.xcore.xarray.sw2p)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray.gate2) - v(xdut.xcore.xarray.sw2n)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray.gate3) - v(xdut.xcore.xarray.sw3p)))
let arr = (arr + next + abs(arr - next)) / 2
let next = vecmax(abs(v(xdut.xcore.xarray.gate3) - v(xdut.xcore.xarray.sw3n)))
let arr = (arr + next + abs(arr - next)) / 2
echo "vgs_array_v = $&arr"

* varactors, gate to VTUNE
let var = vecmax(abs(v(xdut.xcore.xvar.gatep) - v(vtune)))
let next = vecmax(abs(v(xdut.xcore.xvar.gaten) - v(vtune)))
let var = (var + next + abs(var - next)) / 2
echo "vgs_varactor_v = $&var"

* footer, gate to drain and to source
let foot = vecmax(abs(v(xdut.xcore.xfooter.gate) - v(xdut.xcore.cs)))
let next = vecmax(abs(v(xdut.xcore.xfooter.gate)))
let foot = (foot + next + abs(foot - next)) / 2
echo "vgs_footer_v = $&foot"

* buffer first inverters, gate to each terminal of MN1 and MP1
let buf = vecmax(abs(v(xdut.xbufp.gate)))
let next = vecmax(abs(v(xdut.xbufp.gate) - v(xdut.xbufp.x1.out1)))
let buf = (buf + next + abs(buf - next)) / 2
let next = vecmax(abs(v(xdut.xbufp.gate) - v(xdut.xbufp.x1.head)))
let buf = (buf + next + abs(buf - next)) / 2
let next = vecmax(abs(v(xdut.xbufn.gate)))
let buf = (buf + next + abs(buf - next)) / 2
let next = vecmax(abs(v(xdut.xbufn.gate) - v(xdut.xbufn.x1.out1)))
let buf = (buf + next + abs(buf - next)) / 2
let next = vecmax(abs(v(xdut.xbufn.gate) - v(xdut.xbufn.x1.head)))
let buf = (buf + next + abs(buf - next)) / 2
echo "vgs_buffer_v = $&buf"

* Peaks only count from a running oscillator, so stress.py checks the steady
* amplitude at both codes. The record is resampled because ngspice repeats
* time points at breakpoints.
set wr_singlescale
set wr_vecnames
linearize v(xdut.tankp) v(xdut.tankn)
wrdata stress.txt v(xdut.tankp) v(xdut.tankn)
.endc
.end
