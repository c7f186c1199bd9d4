# Buffer drive at the band's top at slow with the wire between the buffers

The first netlist of the Miller neutralisation joined each buffer's first-inverter output to the other buffer's MIM by an ideal wire. The tank pins stand 43 um apart, so that wire was left out. It also hung on out1, the node that limits the buffer's speed. A copy of the tune bench's deck at slow, code 0, VTUNE 0.9 V (2.54 GHz, the band's top), with the 4 um over 2.67 um first inverter, stopped the divider with 5 fF to VSS on each out1, and with 5 fF on each gate. In both cases CKP rose only to 0.03 V and 0.83 V of the 1.08 V rail.

Each MIM now sits in the buffer that drives it, beside its out1, and the wire runs to the other buffer's gate, which is driven through the 50 fF coupling MIM and carries a wire far more easily. The analog top holds 5 fF on each gate for that wire, as it holds 5 fF on CKP and CKN. The first inverter is now 5 um over 3.33 um. With that inverter and the 5 fF wires, copies of the same deck read the following.

| Wire on each gate | CKP | Divider |
|---|---|---|
| 5 fF | -0.06 to 1.14 V | divides |
| 10 fF | -0.05 to 0.82 V | stopped |
| 15 fF | -0.05 to 0.38 V | stopped |

A NOR stage 1.5 times wider loaded out1 more and stopped the divider with the 5 fF wires.

The tune bench at the three corners on the extracted core (`signoff sim signoff/skavco.toml tune --corner slow,tt,fast --samples 0`) divides by two at every code at both VTUNE ends. At slow the divide ratio reads 0.49994 to 0.49999 and the duty cycle 0.378 to 0.450, and the band's top reads 2.5325 GHz. The report bench reads VDD12 pushing of 7.98, 4.43 and 5.00 MHz/V at tt, slow and fast. The buffer loop's phase margin reads 76.2 to 84.7 deg.

The buffers keep little margin at slow. Twice the estimated wire stops the divider at the band's top. The buffers are drawn with the core's wiring, and their drive is settled then against their real wiring. Until that is done the margin is listed as an open item.
