* ============================================================================
* buffer.sp               AC-coupled self-biased inverter clock buffer
* ============================================================================

* ----------------------------------------------------------------------------
* Open-loop core
* ----------------------------------------------------------------------------
* The feedback resistor returns to fb, so the stability testbench can break
* the loop between fb and gate while the product ties them together below.
.subckt buffer_core tank gate fb out en vdd12 vss

* coupling and self-bias
* 50 fF keeps about 0.9 of the tank swing on the gate and loads the tank with
* about 10 fF
XCB   tank  gate  cap_cmim      w=5.75u l=5.75u
* 118 kohm puts the bias loop's dominant pole near 10 MHz, far below the
* output pole, and still lets the duty cycle settle within 20 ns of enable
XRF   out1  fb    vss  rhigh    w=0.5u  l=40u

* enable inverse
* minimum size, it only drives the static gates of the enable switches
XMPE  enb   en    vdd12 vdd12 sg13_lv_pmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMNE  enb   en    vss   vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u

* first inverter
* The tank node rests at 0 V for half a period, so the gate spends half the
* cycle only about 0.25 V below its mean. Only 1.5:1 keeps the trip point low
* enough for the PMOS to pull out1 up at the slow corner and for the gate to
* peak below 1.32 V at the fast corner.
XMP1  out1  gate  head  vdd12 sg13_lv_pmos  w=3u    l=0.13u ng=2  ad=0.57p  as=1.02p  pd=3.76u  ps=7.36u
XMN1  out1  gate  vss   vss   sg13_lv_nmos  w=2u    l=0.13u ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u

* disabled state
* Disabled, out1 and through XRF the gate rest at VSS. Resting at VDD12
* instead put 1.8 V across MN1 for the first nanoseconds after enable.
* header twice MP1, so its drop stays small
XMPH  head  enb   vdd12 vdd12 sg13_lv_pmos  w=6u    l=0.13u ng=2  ad=1.14p  as=2.04p  pd=6.76u  ps=13.36u
* weak, it only holds out1 low against leakage and coupling
XMND  out1  enb   vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u

* input capacitance matching
* The first inverter's gate looks about 5 fF lighter when disabled, because
* it loses the Miller multiplication. This MIM is switched to the rail only
* then, so the tank frequency does not step when BUF_EN rises.
* 5.4 fF matches the tank-side capacitance of both states at typical
XCM   gate  comp  cap_cmim      w=1.9u  l=1.9u
* 1 um keeps the switch near 1.5 kohm, well below the MIM's 12 kohm reactance
XMPM  comp  en    vdd12 vdd12 sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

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
.subckt buffer in out en vdd12 vss
X1    in    gate  gate  out   en    vdd12 vss   buffer_core
.ends buffer
