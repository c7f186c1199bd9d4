* skavco buffer check at the band edges
* ============================================================================
* buffer_check.sp         buffer current, duty cycle and divider ratio
* ============================================================================

.include spice/buffer.sp
.include spice/tspc.sp

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* tank peak of the class-D half sine at each corner's core rail
.param peak    = {vdd < 0.27 ? 0.78 : vdd < 0.29 ? 0.85 : 1.05}
.param fin_ghz = 2.23
.param swing   = 1
.param enable  = 1

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
VBUF   vbuf    0       {vdd12}
VDIV   vdiv    0       {vdd12}
VEN    en_drv  0       {enable*vdd12}
REN    en_drv  en      1k

* ----------------------------------------------------------------------------
* Tank halves
* ----------------------------------------------------------------------------
* Each node rests at 0 V for half a period and rings up in a half sine, through
* 10 ohm like the switched pair's on-resistance. With swing = 0 both nodes sit
* at the core rail, as in power-down.
BTP    tp_drv  0  v = swing*max(0,  peak*sin(2*pi*fin_ghz*1e9*time)) + (1-swing)*vdd
BTN    tn_drv  0  v = swing*max(0, -peak*sin(2*pi*fin_ghz*1e9*time)) + (1-swing)*vdd
VSP    tp_drv  tp_mid  0
RTP    tp_mid  tankp   10
RTN    tn_drv  tankn   10

* input capacitance from the quadrature fundamental of the input current,
* scaled so that its average over whole cycles reads in farads
BCQ    cq      0  v = i(vsp)*cos(2*pi*fin_ghz*1e9*time)*2/(pi*fin_ghz*1e9*peak)

* ----------------------------------------------------------------------------
* Buffers and divider loads
* ----------------------------------------------------------------------------
XBP    tankp  ckp  en  vbuf  0  buffer
XBN    tankn  ckn  en  vbuf  0  buffer
XDP    ckp    qp   vdiv  0  tspc
XDN    ckn    qn   vdiv  0  tspc

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
.control
* enabled at the band edges, figures ending in lo for 2.23 GHz, hi for 2.67 GHz
set tag = lo
foreach f 2.23 2.67
  alterparam fin_ghz = $f
  reset
  save v(ckp) v(ckn) v(qp) v(qn) i(vbuf) v(tankp) v(cq) v(xbp.gate) v(xbp.x1.out1)
  tran 1p 30n
  let vth = @vbuf[dc]/2

  * CKP duty cycle, current and input capacitance over whole cycles
  meas tran start when v(ckp)=$&vth rise=1 td=20n
  let edge = start
  let high = 0
  let k = 0
  while k < 12
    meas tran tf when v(ckp)=$&vth fall=1 td=$&edge
    meas tran tr when v(ckp)=$&vth rise=1 td=$&tf
    let high = high + tf - edge
    let edge = tr
    let k = k + 1
  end
  let duty_p = high/(edge - start)
  let fck_p = 12/(edge - start)
  meas tran ibuf avg i(vbuf) from=$&start to=$&edge
  let idd_ua = -ibuf*1e6
  meas tran q0 when v(qp)=$&vth rise=1 td=20n
  meas tran q4 when v(qp)=$&vth rise=5 td=20n
  let div_p = 4/(q4 - q0)/fck_p
  meas tran s0 when v(tankp)=0.3 rise=1 td=20n
  meas tran s10 when v(tankp)=0.3 rise=11 td=20n
  meas tran cq_avg avg v(cq) from=$&s0 to=$&s10
  let cin_ff = cq_avg*1e15

  * CKN duty cycle
  meas tran start when v(ckn)=$&vth rise=1 td=20n
  let edge = start
  let high = 0
  let k = 0
  while k < 12
    meas tran tf when v(ckn)=$&vth fall=1 td=$&edge
    meas tran tr when v(ckn)=$&vth rise=1 td=$&tf
    let high = high + tf - edge
    let edge = tr
    let k = k + 1
  end
  let duty_n = high/(edge - start)
  let fck_n = 12/(edge - start)
  meas tran q0 when v(qn)=$&vth rise=1 td=20n
  meas tran q4 when v(qn)=$&vth rise=5 td=20n
  let div_n = 4/(q4 - q0)/fck_n

  * worst gate-to-terminal voltage of the first inverter in steady state
  let vgs_n = v(xbp.gate)
  let vgd = abs(v(xbp.gate) - v(xbp.x1.out1))
  let vsg_p = @vbuf[dc] - v(xbp.gate)
  meas tran a max vgs_n from=$&s0 to=$&s10
  meas tran b max vgd from=$&s0 to=$&s10
  meas tran c max vsg_p from=$&s0 to=$&s10
  let ab = (a + b + abs(a - b))/2
  let vgx_max_v = (ab + c + abs(ab - c))/2

  echo "idd_ua_$tag = $&idd_ua"
  echo "duty_p_$tag = $&duty_p"
  echo "duty_n_$tag = $&duty_n"
  echo "div_p_$tag = $&div_p"
  echo "div_n_$tag = $&div_n"
  echo "cin_ff_$tag = $&cin_ff"
  echo "vgx_max_v_$tag = $&vgx_max_v"
  set tag = hi
end

* disabled while the tank runs, as during wake-up
alterparam fin_ghz = 2.23
alterparam enable = 0
reset
save v(ckp) i(vbuf) v(tankp) v(cq)
tran 1p 30n
meas tran s0 when v(tankp)=0.3 rise=1 td=20n
meas tran s10 when v(tankp)=0.3 rise=11 td=20n
meas tran cq_avg avg v(cq) from=$&s0 to=$&s10
meas tran ibuf avg i(vbuf) from=$&s0 to=$&s10
meas tran ckp_max max v(ckp) from=$&s0 to=$&s10
let cin_off_ff = cq_avg*1e15
let idd_off_ua = -ibuf*1e6
echo "cin_off_ff = $&cin_off_ff"
echo "idd_off_ua = $&idd_off_ua"
echo "ckp_max_off_v = $&ckp_max"

* disabled in power-down, tank at rest
alterparam swing = 0
reset
save i(vbuf)
tran 10p 30n
meas tran ibuf avg i(vbuf) from=20n to=30n
let idd_pd_ua = -ibuf*1e6
echo "idd_pd_ua = $&idd_pd_ua"
.endc

.end
