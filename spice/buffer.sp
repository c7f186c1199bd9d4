* ============================================================================
* buffer.sp               AC-coupled self-biased inverter clock buffer
* ============================================================================

* ----------------------------------------------------------------------------
* Open-loop core
* ----------------------------------------------------------------------------
* The feedback resistor returns to fb, so the stability testbench can break
* the loop between fb and gate while the product ties them together below.
* cross is the other buffer's gate, which swings in antiphase to this gate.
.subckt buffer_core tank gate fb out en vdd12 vss cross

* coupling and self-bias
* 50 fF keeps about 0.8 of the tank swing on the gate and loads the tank with
* about 10 fF
XCB   tank   gate    cap_cmim      w=5.75u l=5.75u
* 118 kohm puts the bias loop's dominant pole near 10 MHz, far below the
* output pole, and still lets the duty cycle settle within 20 ns of enable.
* Folded in six, which the kit's model counts as 40 um of body.
XRF   out1   fb      vss  rhigh    w=0.5u  l=6.1u  b=5

* enable, inverse and buffered
* minimum size, enb only drives static gates
XMPE  enb    en      vdd12 vdd12 sg13_lv_pmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMNE  enb    en      vss   vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
* The footer and the matching switch hang on this copy, not on BUF_EN, so
* their coupling stays off the pin. Minimum size, so the footer turns off
* slowly and pulls little charge out of out1 when BUF_EN falls.
XMPA  active enb     vdd12 vdd12 sg13_lv_pmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMNA  active enb     vss   vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u

* first inverter
* The tank node rests at 0 V for half a period, so the gate spends half the
* cycle only about 0.25 V below its mean. Only 1.5:1 keeps the trip point low
* enough for the PMOS to pull out1 up at the slow corner. 10 um over 6.67 um
* drives out1 with its drawn wiring at the band's top at slow, where 5 um over
* 3.33 um left out1 0.59 V of swing and the divider stopped.
XMP1  out1   gate    head  vdd12 sg13_lv_pmos  w=10u   l=0.13u ng=2  ad=1.9p   as=3.4p   pd=10.76u ps=21.36u
XMN1  out1   gate    foot  vss   sg13_lv_nmos  w=6.67u l=0.13u ng=2  ad=1.27p  as=2.27p  pd=7.43u  ps=14.7u
* header 1.2 times MP1, so its drop stays small
XMPH  head   enb     vdd12 vdd12 sg13_lv_pmos  w=12u   l=0.13u ng=2  ad=2.28p  as=4.08p  pd=12.76u ps=25.36u
* footer 2 um, since a wider one pulled out1 below VSS through its gate
* overlap when BUF_EN fell
XMNF  foot   active  vss   vss   sg13_lv_nmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* disabled bias
* While BUF_EN is low the first inverter is cut on both sides, out1 floats,
* and this path holds the gate at the tank's mean, the core rail. The gate
* then swings about 0.05 V to 0.6 V and never below VSS, so MP1 never sees
* more than 1.32 V while disabled or when its header turns on. Holding the
* gate at VSS instead put 1.56 V across MP1 at the fast corner.
* minimum size, it carries only leakage
XMNT  gate   enb     tie   vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
* 118 kohm like XRF, so the gate follows the core rail within about 10 ns;
* folded in eight to fit under the coupling MIM
XRT   tie    tank    vss  rhigh    w=0.5u  l=4.405u b=7

* Miller neutralisation
* The first inverter swings out1 from rail to rail, so the charge that its
* gate-drain capacitance draws from the gate grows with VDD12, and the tank
* felt it as -12 MHz/V of VDD12 at tt. This out1 swings in phase with the
* other buffer's gate, and that buffer's out1 in phase with this gate, with
* the same delay, so a MIM of about the gate-drain capacitance from each
* out1 to the other gate returns the charge. The MIM sits here, beside out1,
* so that the wire between the buffers loads the other gate and not out1.
* 1.9 um square, about 5.4 fF, which leaves -8 MHz/V at tt with the first
* inverter at 10 um. More MIM would cancel the rest, 2.2 um about all of
* it, but loads out1 until the divider stops at the band's top at slow.
XCN   cross  out1    cap_cmim      w=1.9u  l=1.9u

* input capacitance matching
* The first inverter's gate looks lighter when disabled, because it loses
* the Miller multiplication. This MIM is switched to the rail only then, so
* the tank frequency steps by only a few MHz when BUF_EN rises.
* 9 fF, twice the 4.5 fF that centred the step between the slow and fast
* corners with a first inverter half as wide
XCM   gate   comp    cap_cmim      w=2.45u l=2.45u
* 2 um keeps the switch near 0.8 kohm, well below the MIM's 7 kohm reactance
XMPM  comp   active  vdd12 vdd12 sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u

* second stage, NOR of out1 and enb
* It only drives the output inverter's input, so its series pull-up no
* longer limits the clock swing at the top of the band. 2.1:1 with its
* header in series puts the clock's duty cycle near half at the band's top
* at slow, and the divider still divides there 5% higher (buffer drive
* bench). The duty cycle moves by about 0.08 for each 0.1 um of MP2.
XMP2  nor    out1    head2 vdd12 sg13_lv_pmos  w=2.1u  l=0.13u ng=1  ad=0.71p  as=0.71p  pd=4.88u  ps=4.88u
XMN2  nor    out1    vss   vss   sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* header twice MP2, so its drop stays small
XMPH2 head2  enb     vdd12 vdd12 sg13_lv_pmos  w=4.2u  l=0.13u ng=2  ad=0.8p   as=1.43p  pd=4.96u  ps=9.76u
* weak, it only holds the NOR low while disabled
XMNO  nor    enb     vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
* When BUF_EN falls with out1 high, head2 floats and the header's gate lifts
* it above VDD12. 10 fF cuts that step from about 80 mV to 50 mV.
XCH   head2  vdd12   cap_cmim      w=2.6u  l=2.6u

* output inverters
* 1.5:1 like the first inverter, light on the NOR
XMP3  drive  nor     vdd12 vdd12 sg13_lv_pmos  w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMN3  drive  nor     vss   vss   sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* swings the divider's clock input rail to rail at 2.7 GHz at the slow corner
XMP4  out    drive   vdd12 vdd12 sg13_lv_pmos  w=4u    l=0.13u ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u
XMN4  out    drive   vss   vss   sg13_lv_nmos  w=2.5u  l=0.13u ng=1  ad=0.85p  as=0.85p  pd=5.68u  ps=5.68u
.ends buffer_core
