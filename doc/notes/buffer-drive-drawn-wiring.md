# Buffers stopping the divider on their drawn wiring at slow

Once the analog top simulated the drawn buffer's extraction, the tune bench at slow failed at code 0 and VTUNE 0.9 V (2.557 GHz): CKP swung only -0.03 to 0.16 V, and even at VTUNE 0.2 V (2.47 GHz) it reached 0.33 V. The buffer's schematic in the same deck, with the same tank, still divided.

## 1. Cause

The first inverter of 5 um over 3.33 um left out1 0.24 to 0.83 V at 2.47 GHz with the drawn wiring (4.8 fF on out1, 5.6 fF on the gate), against 0.16 to 0.90 V on the schematic with the 5 fF gate-wire estimate. The NOR after it then stopped 0.25 V short of VDD12, and the output inverter never switched. The schematic had held the band's top at slow with 5 fF of wire on each gate and not with 10 fF (note on buffer drive at the band's top at slow with the wire between the buffers), so a few femtofarads on out1 were enough.

## 2. Fix

Copies of the tune bench's deck at slow, code 0, VTUNE 0.9 V, with the extraction's devices widened by hand, gave these clock swings:

| Change | out1, V | CKP, V |
|---|---|---|
| none | 0.24 to 0.82 | -0.03 to 0.12 |
| NOR pull-up 2.5 um | 0.26 to 0.81 | 1.04 to 1.11, stuck high |
| first inverter 1.5 times, NOR pull-up 2 um | 0.22 to 0.86 | -0.05 to 1.15 |
| first inverter twice, NOR pull-up 2 um | 0.20 to 0.88 | -0.05 to 1.17 |

The first inverter is now 10 um over 6.67 um with a 12 um header, and the neutralising and matching MIMs and the matching switch grew with it (twice the capacitance). The buffer was redrawn for these sizes (note on the first pass of the drawn buffer).

The NOR's pull-up then set the clock's duty cycle, and with it the margin. The buffer drive bench (`signoff sim signoff/buffer.toml bufdrive --corner slow`, the tank swing of the tune bench at slow, code 0, VTUNE 0.9 V replayed, and the same replay 5% faster) read, on the drawn buffer with the NOR's PMOS and its header widened by hand:

| NOR pull-up | Duty, as played | Duty, 5% faster | Divides 5% faster |
|---|---|---|---|
| 2.0 um | 0.39 | 0.32 | no |
| 2.2 um | 0.54 | 0.60 | yes |
| 2.35 um | 0.62 | 0.69 | no |
| 2.5 um | 0.68 | 0.75 | no |

Widening the drive inverter or the output PMOS instead did not help at this point.

## 3. With VDD12 pushing

The wider first inverter draws twice the Miller charge, and with the neutralising MIM doubled to 1.62 um the report bench read -13.57 MHz/V of VDD12 pushing at tt, against 10. Copies of its two rail steps at tt gave -5.78 MHz/V with a 2.0 um MIM, +2.17 with 2.3 um and +10.22 with 2.6 um. The MIM also loads out1, and each size moves the NOR's best width. Copies of the buffer drive bench's deck, with the MIM and the NOR's PMOS and header changed by hand:

| MIM | NOR pull-up | Duty, as played | Divides 5% faster |
|---|---|---|---|
| 2.2 um | 1.9 to 2.5 um | none divides | no |
| 2.0 um | 2.1 um | 0.55 | no |
| 2.0 um | 2.2 um | 0.67, divides by 8 | no |
| 1.9 um | 2.1 um | 0.50 | yes, duty 0.57 |
| 1.9 um | 2.15 um | 0.59 | no |
| 1.8 um | 2.2 um | 0.60 | no |

The MIM is 1.9 um and the NOR's PMOS 2.1 um with a 4.2 um header. The drawn buffer (`signoff sim signoff/buffer.toml bufdrive --corner slow --samples 0`) divides at 2.547 GHz with a duty cycle of 0.495 to 0.498 and at 2.675 GHz with 0.562 to 0.567.
