* ============================================================================
* sequencer.sp            wake-up sequencer, pin cells and output drivers
* ============================================================================
* The including deck includes the kit's standard-cell netlist and one
* definition of sequencer_logic: the RTL in d_cosim (sequencer_rtl.sp) or the
* flow's netlist of kit cells (build/flow/sequencer_logic.sp).
.subckt sequencer pd refclk buf_en ready vdd12 vss

* ----------------------------------------------------------------------------
* Input pins
* ----------------------------------------------------------------------------
* smallest kit cells, one gate load on each pin
Xpd_input      pd_cell      pd      vdd12  vss  sg13g2_buf_1
Xpd_invert     pd_n         pd_cell vdd12  vss  sg13g2_inv_1

* REFCLK is gated by PD at the pin, so no cell behind it toggles in power-down
* and the idle current stays inside its budget while REFCLK runs. A buffer
* here drew about 0.4 uA at 32 MHz.
Xrefclk_input  refclk_cell  refclk  pd_n  vdd12  vss  sg13g2_and2_1

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
Xlogic  pd_cell  refclk_cell  bufen_cell  ready_cell  vdd12  vss  sequencer_logic

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* drive strength 2 for the enable gates of both clock buffers
Xbufen_output  buf_en  bufen_cell  vdd12  vss  sg13g2_buf_2
Xready_output  ready   ready_cell  vdd12  vss  sg13g2_buf_2
.ends sequencer
