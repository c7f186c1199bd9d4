* ============================================================================
* sequencer.sp            wake-up sequencer, RTL in d_cosim
* ============================================================================
* The including deck defines the d_cosim model sequencer_rtl and includes the
* kit's standard-cell netlist.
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

* estimated pin load of the clock gate, reset flops and wiring
Cpd_load       pd_cell      vss     4f
Crefclk_load   refclk_cell  vss     3f

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* Both thresholds sit at mid-rail, so the bridge never passes an unknown
* state, which the RTL would take as an extra clock edge.
.model sequencer_adc  adc_bridge  (in_low={0.5*vdd12}  in_high={0.5*vdd12}
+                                  rise_delay=10p  fall_delay=10p)
.model sequencer_dac  dac_bridge  (out_low=0  out_high={vdd12}  out_undef={0.5*vdd12}
+                                  t_rise=50p  t_fall=50p)

Ainputs   [pd_cell refclk_cell]     [pd_logic refclk_logic]  sequencer_adc
Alogic    [pd_logic refclk_logic]   [bufen_logic ready_logic] sequencer_rtl
Aoutputs  [bufen_logic ready_logic] [bufen_cell ready_cell]  sequencer_dac

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
* drive strength 2 for the enable gates of both clock buffers
Xbufen_output  buf_en  bufen_cell  vdd12  vss  sg13g2_buf_2
Xready_output  ready   ready_cell  vdd12  vss  sg13g2_buf_2
.ends sequencer
