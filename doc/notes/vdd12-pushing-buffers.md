# VDD12 pushing at tt set by the clock buffers

The report bench on the extracted core with the rebuilt varactor bias (`signoff sim signoff/skavco.toml report --corner tt`) read 10.69 MHz/V of VDD12 pushing at code 8 and VTUNE 0.55 V, against the project's limit of 10 MHz/V, with 5.87 and 6.58 MHz/V at slow and fast. The varactor's level moves only about 2.4 MHz/V of it.

Two copies of the rail steps of that deck, run with ngspice at tt, split it. With the two buffers on a fixed 1.2 V supply and everything else on the stepped rail, the tank moved +2.06 MHz/V. With the CODE and BUF_EN inputs held at 1.2 V and the buffers on the stepped rail, it moved -10.69 MHz/V, the same as the whole deck. The buffers therefore push the tank by about -12.7 MHz/V. The first inverter of each buffer hangs on the tank through its 50 fF coupling MIM, and its input capacitance, which carries the inverter's Miller gain, grows with VDD12.

Not fixed in this landing. A smaller coupling MIM, or an input stage whose gain does not follow the rail, trades against the buffer's drive at the band's top at slow (see the note on the buffer's drive at the slow corner). The buffers are drawn, and their input stage revisited, with the core's wiring; until then the row stands on the pending list at tt.
