* skavco buffer self-bias loop stability
* ============================================================================
* bufloop.sp              buffer self-bias loop stability
* ============================================================================
* The loop is broken between the feedback resistor and the first inverter's
* gate with Tian's double injection, so the loading on both sides of the
* break is the real one and the operating point is the closed loop's.

.include spice/buffer.sp
.include spice/tspc.sp

* ----------------------------------------------------------------------------
* Supplies and tank
* ----------------------------------------------------------------------------
VBUF   vbuf    0       {vdd12}
VDIV   vdiv    0       {vdd12}
VEN    en_drv  0       {vdd12}
REN    en_drv  en      1k

* tank nodes at their mean level, 10 ohm like the switched pair's on-resistance
VTANK  tank_drv 0      {vdd}
RTANK  tank_drv tank   10
RTANKN tank_drv tankn  10

* ----------------------------------------------------------------------------
* Buffer with the loop open at the feedback resistor
* ----------------------------------------------------------------------------
XDUT   tank  gate  fb  ckp  en  vbuf  0  gaten  buffer_core
VINJ   gate  fb    dc 0  ac 1
IINJ   0     gate  dc 0  ac 0
XDIV   ckp   qp    vdiv  0  tspc

* the other buffer, closed, whose neutralising MIM reaches this one's gate
* and takes this one's in turn, so the loop sees both MIMs
XPART  tankn gaten gaten ckn en vbuf 0  gate  buffer_core
XDIVN  ckn   qn    vdiv  0  tspc

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save v(gate) v(fb) i(vinj)

* voltage injection
ac dec 40 1k 100g
let tv = -v(fb)/v(gate)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 100g
let ti = i(vinj)/(1 - i(vinj))

* Middlebrook's combination of the two returns the loop gain with both
* sides of the break loaded as in the closed buffer.
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac dc_gain_db find loop_db at=1e3
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6

echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
