# No wake-up after a short power-down or a release soon after power-up

The wake bench releases PD from the power-down operating point, where the pair's gates sit at VSS and the delay node of the release bypass is fully charged. No bench ramped the rails or held PD high for a time near the bypass's own delay. Two such sequences leave the tank silent for the whole record at the slow corner: PD raised for 400 ns on a running tank, and PD released 100 ns after a 10 ns ramp of the rails with PD high.

## Cause

The bypass that ties the pair's gates to the bias node, and the varactor gates to their level, takes its timing from a node that PD charges through about 600 kohm and 0.37 pF. The bypass closes only once that node passes the inverter's threshold, about 320 ns after PD rises at slow, and on release it stays closed until the node has discharged back to the threshold, up to about 280 ns at slow after a full charge. The gates otherwise move only through their 2.4 Mohm feeds, in microseconds, and the pair has too little gain to start while they sit far from the bias node.

- After 400 ns of PD on a running tank the bypass had closed 80 ns before release and pulled the gates only to 108 mV. The part-charged node fell back past the threshold 91 ns after release, with the gates still below the bias node.
- After a release 100 ns after the ramp the bypass had never closed. The gates sat at 223 mV, where the rising tank had coupled them through the coupling MIMs, and only the feeds moved them.
- A pulse that ends before the bypass closes (200 and 300 ns at slow) leaves the gates at their running level, and the tank restarts within 32 ns.

## Fix

No circuit change. "The skavco datasheet", section 5, and the port tables of the datasheet and the README now require PD to be high while VDDC and VDD12 rise and to stay high for at least 1 us each time, the first time after power-up included. Two benches hold that rule at every corner: powerup (release a set time after the ramp) and pdpulse (PD high for a set time on a tank started at its running operating point), with rows wake_after_powerup and wake_after_pd_pulse at 1 us. The two failing cases stay as rows wake_after_powerup_100ns and wake_after_pd_pulse_400ns at slow, listed as misses in the pending list.

A first bench, not kept, released PD after the ramp, let the tank run 475 ns and then raised PD again for the pulse. At slow its 400 ns pulse restarted the tank in 166 ns, because the delay node had discharged for only about one time constant since the first release and still held about a third of its charge, so the bypass closed early and pulled the gates down. A tank that has run for microseconds starts its power-down with the node empty, which is the worst case. pdpulse therefore starts from the running operating point, where the delay node sits at VSS, and that bench fails at 400 ns as described above.

The runs below chose the time. Each is `signoff sim signoff/skavco.toml BENCH --corner CORNER --samples 0 --at NAME=VALUE` on the extracted core and buffers, code 15, VTUNE 0.2 V, with the 1 mV kick and the tank's noise at release. The pdpulse runs below 1 us had an earlier run-up of 150 ns in place of 60 ns; the 400 ns case at slow read the same figures with both.

| Bench, time | Corner | Gates at release | Bypass opens after release | Result |
|---|---|---|---|---|
| powerup, 100 ns | slow | 223 mV | never closed | no start in the 475 ns record |
| powerup, 100 ns | tt | 237 mV | never closed | no start |
| powerup, 100 ns | fast | 249 mV | never closed | no start |
| powerup, 300 ns | tt | 9.4 mV | 76 ns | t90 192.9 ns, 0.523 V |
| powerup, 500 ns | slow | 3.8 mV | 150 ns | settles at 0.498 V, under the 0.5 V of the wake bench's window (90% of it at 169 ns) |
| powerup, 600 ns | slow | 0.4 mV | 187 ns | t90 165.2 ns, 0.515 V |
| powerup, 700 ns | slow | 0.04 mV | 214 ns | t90 165.1 ns, 0.522 V |
| pdpulse, 200 ns | slow | 524 mV | never closed | t90 24.2 ns, 0.516 V |
| pdpulse, 300 ns | slow | 514 mV | never closed | t90 31.5 ns, 0.507 V |
| pdpulse, 400 ns | slow | 108 mV | 91 ns | no start in the 475 ns record |
| pdpulse, 400 ns | tt | 0.9 mV | 112 ns | t90 102.9 ns, 0.559 V |
| pdpulse, 500 ns | slow | 12 mV | 145 ns | settles at 0.494 V, under 0.5 V |
| pdpulse, 600 ns | slow | 1.4 mV | 183 ns | t90 165.6 ns, 0.514 V |
| pdpulse, 800 ns | slow | 0.01 mV | 232 ns | t90 165.7 ns, 0.525 V |

At slow, releases up to 500 ns after the ramp and pulses of 400 to 500 ns fail, and 600 ns passes both with little margin in amplitude. At 1 us the bypass opens 261 ns after release at slow, and the rows read within 0.2 ns of the wake bench's t90 at every corner ("the skavco datasheet", section 5).

READY counts REFCLK cycles from the fall of PD and does not see the tank, so in these cases it still rises on its count while the tank is silent. Only PD resets the sequencer's flops, so PD low while the rails rise leaves BUF_EN and READY undefined.
