# Pair gate feeds too noisy for the frequency-modulation budget

Each gate of the cross-coupled pair was fed from the bias node through 20 kohm of rhigh. At the fast corner (code 0, VTUNE 0.70 V, extracted core, `.noise` at the DC point) each gate carried 19.1 nV/sqrt(Hz) at 2.5 MHz, 17.2 nV/sqrt(Hz) of it the resistor's own. Each gate moves the tank by about 104 MHz/V, so the two sides together gave about -123 dBc/Hz, against -126 dBc/Hz for every frequency-modulation term together.

## Cause

The gate's own capacitance at the offset is about 1.1 pF, almost all of it the coupling MIM to the other tank node. With 20 kohm the feed's pole lies near 7 MHz, above the offset, so the resistor's thermal noise reached the gate unfiltered.

## Fix

Each feed is now a serpentine rhigh of about 2.4 Mohm (36 segments of 22 um), drawn under its own gate's coupling MIM, whose plate above it is the same gate. Its pole with the gate lies near 60 kHz and filters the bias node's noise as well. A resistor rather than a MOS feed stays linear under the gate's swing.

A feed of megohms settles in microseconds, so a transmission gate ties each gate to the bias node while the varactor bias holds its own gates, on the same hold and close signals, now ports of the varactor subcircuit. The switches sit between the coupling MIMs and reach their gate through 20 kohm, with a 48 fF MIM to VSS on the switch side.

## Two bypasses that failed

The first bypass, 1 um devices straight on the gate, rectified the gate's swing, above all while the NMOS turned off alone after the PMOS. The wake bench at slow read t90 143 ns, but the gates sat 67 mV above the bias node 300 to 630 ns after release, decaying with the feed's microseconds.

Behind 20 kohm and the MIM the switches see a fifteenth of the swing. With 1 um devices the bypass was too weak at slow, where the bias node sits near 0.54 V and neither device is far above threshold (about 100 kohm together at -20 C). The gates lagged the bias node by 50 mV when the bypass opened, and t90 grew to 301 ns with 0.501 V of amplitude. The devices are now 8 um wide, about 5 kohm there.

## Runs

The figures below are from the extracted core.

| Run | Figure |
|---|---|
| fm deck of the noise bench at fast, code 0, VTUNE 0.70 V, `.noise` at 2.5 MHz | each gate 5.9 nV/sqrt(Hz), their difference 8.6 nV/sqrt(Hz), bias node 9.0 nV/sqrt(Hz) |
| `signoff sim signoff/skavco.toml wake --corner slow --samples 0` | t90 166.3 ns, amplitude 0.530 V, gates 3.4 and 4.4 mV below the bias node 550 to 600 ns after release |
| `signoff sim signoff/skavco.toml wake --corner fast --samples 0` | t90 68.3 ns, amplitude 0.614 V, gates 3.9 and 2.8 mV below the bias node 550 to 600 ns after release |
| `signoff sim signoff/skavco.toml startup --corner slow --samples 0` | startup_margin 2.154 at 85 C, against 2.314 before the change |
| `signoff sim signoff/skavco.toml stress --corner fast --samples 0` | every row as before; stress_buffer stays at 1.374 V |
| `signoff sim signoff/skavco.toml power --corner tt --samples 0` | 0.677 mW, against 0.652 mW before the change with the old start |

With 104 MHz/V a side, 5.9 nV/sqrt(Hz) on each gate gives about -135 dBc/Hz a side and -132 dBc/Hz for both. At the DC point at fast, 85 C, the gates sit 0.08 mV above the bias node, so the switch's gate leakage through the feed does not move their level.

The start-up margin fell rather than rose. The active conductance at code 15 fell 3.4% and the tank loss rose 28 uS. The serpentine's model puts about 37 fF to VSS on each gate, which lowers the share of the tank's swing that reaches the gate, and the bypass branch loads the gate as the 20 kohm feed did. The margin still holds 2 at slow.

## Power bench start

The power bench started both gates at 0.47 V with the tank held 0.6 V apart. Through megohms the coupling MIMs keep that charge for microseconds, so the gates stayed about 0.3 V apart and the bench read 1.73 mA of core current at tt, code 0, against 0.73 mA before. Each gate now starts where its MIM holds it at the bias node's own level once the tank node has settled at VDDC.
