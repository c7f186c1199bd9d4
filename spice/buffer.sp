* ============================================================================
* buffer.sp               AC-coupled self-biased inverter clock buffer
* ============================================================================

* ----------------------------------------------------------------------------
* Open-loop core
* ----------------------------------------------------------------------------
* The feedback resistor returns to fb, so the stability testbench can break
* the loop between fb and gate while the product ties them together below.
.subckt buffer_core tank gate fb out en pd vdd12 vss

* coupling and self-bias
* 50 fF keeps about 0.9 of the tank swing on the gate and loads the tank with
* about 10 fF
XCB   tank  gate  cap_cmim      w=5.75u l=5.75u
* 118 kohm puts the bias loop's dominant pole near 10 MHz, far below the
* output pole, and still lets the bias settle within 20 ns of release
XRF   out1  fb    vss  rhigh    w=0.5u  l=40u

* first inverter
* It runs whenever PD is low, so its gate has settled at its bias long before
* BUF_EN rises into a running tank, and its Miller load on the tank is the
* same in both BUF_EN states. The tank node rests at 0 V for half a period,
* so the gate spends half the cycle only about 0.25 V below its mean. Only
* 1.5:1 keeps the trip point low enough for the PMOS to pull out1 up at the
* slow corner and for the gate to peak below 1.32 V at the fast corner.
XMP1  out1  gate  head  vdd12 sg13_lv_pmos  w=3u    l=0.13u ng=2  ad=0.57p  as=1.02p  pd=3.76u  ps=7.36u
XMN1  out1  gate  vss   vss   sg13_lv_nmos  w=2u    l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u

* power-down state
* In power-down out1, and through XRF the gate, rest at VSS. The tank is at
* rest at release, so the gate only rises toward its bias before the swing
* grows.
* header twice MP1, so its drop stays small
XMPH  head  pd    vdd12 vdd12 sg13_lv_pmos  w=6u    l=0.13u ng=2  ad=1.14p  as=2.04p  pd=6.76u  ps=13.36u
* weak, it only holds out1 low against leakage and coupling
XMND  out1  pd    vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* enable inverse
* minimum size, it only drives the static gates of the output gate's switches
XMPE  enb   en    vdd12 vdd12 sg13_lv_pmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMNE  enb   en    vss   vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u

* output gate, NOR of out1 and enb
* 1.5:1 sets the trip point low at the slow corner to offset the slow rise of
* out1 there, which keeps the clock within 40 to 60 % duty at every corner
XMP2  out   out1  head2 vdd12 sg13_lv_pmos  w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMN2  out   out1  vss   vss   sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* header twice MP2, so its drop stays small
XMPH2 head2 enb   vdd12 vdd12 sg13_lv_pmos  w=3u    l=0.13u ng=2  ad=0.57p  as=1.02p  pd=3.76u  ps=7.36u
* weak, it only holds CKP or CKN low while disabled
XMNO  out   enb   vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
.ends buffer_core

* ----------------------------------------------------------------------------
* Buffer
* ----------------------------------------------------------------------------
.subckt buffer in out en pd vdd12 vss
X1    in    gate  gate  out   en    pd    vdd12 vss   buffer_core
.ends buffer
