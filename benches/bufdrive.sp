bufdrive: clock buffers driven by the replayed tank swing at the band's top
* ============================================================================
* bufdrive.sp             clock buffers on the replayed tank swing
* ============================================================================
* The tank nodes are ideal sources that replay the swing of the whole macro
* at slow, code 0 and VTUNE 0.9 V. The buffers' load on the tank is that of
* the run replayed, and nothing that changes here moves the tank.

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include tests/cases/tank_band_top_slow.sp
.include spice/buffer.sp
.include spice/tspc.sp

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
VDD12  vdd12   0  {vdd12}
VEN    en_in   0  {vdd12}
REN    en_in   buf_en  1k

* ----------------------------------------------------------------------------
* Buffers, joined as in the analog top
* ----------------------------------------------------------------------------
Xbufp  tankp  bufgatep  bufgatep  ckp  buf_en  vdd12  0  bufgaten  buffer_core
Xbufn  tankn  bufgaten  bufgaten  ckn  buf_en  vdd12  0  bufgatep  buffer_core

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* the analog top's estimated output wires, and the dividers
Cw_ckp  ckp  0  5f
Cw_ckn  ckn  0  5f
Xdivp   ckp  divp  vdd12  0  tspc
Xdivn   ckn  divn  vdd12  0  tspc

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* The buffers are enabled from time zero. On the schematic at slow their
* duty cycle came within 0.0002 of its final value by 10 ns and the divide
* ratio read 0.5000 from 5 ns on. The drawn buffer, with its wider first
* inverter, reads the same duty cycle over 30 to 35 ns and 35 to 40 ns, so
* each run lasts 40 ns and keeps its last 10 ns. The second run plays the same swing 5% faster: replay_speed = 1.05
* divides every time point of the replay's sources by 1.05.
.control
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(ckp) v(ckn) v(divp) v(divn)

tran 1p 40n 30n 2p
wrdata bufdrive.dat v(tankp) v(tankn) v(ckp) v(ckn) v(divp) v(divn)
destroy all

alterparam replay_speed = 1.05
reset
tran 1p 40n 30n 2p
wrdata bufdrive_fast5.dat v(tankp) v(tankn) v(ckp) v(ckn) v(divp) v(divn)
.endc

.end
