* ============================================================================
* sequencer_rtl.sp        sequencer logic as RTL in d_cosim
* ============================================================================
* The including deck defines the d_cosim model sequencer_rtl.
.subckt sequencer_logic pd refclk buf_en ready vdd12 vss

* estimated pin load of the clock gate, reset flops and wiring
Cpd_load       pd      vss  4f
Crefclk_load   refclk  vss  3f

* Both thresholds sit at mid-rail, so the bridge never passes an unknown
* state, which the RTL would take as an extra clock edge.
.model sequencer_adc  adc_bridge  (in_low={0.5*vdd12}  in_high={0.5*vdd12}
+                                  rise_delay=10p  fall_delay=10p)
.model sequencer_dac  dac_bridge  (out_low=0  out_high={vdd12}  out_undef={0.5*vdd12}
+                                  t_rise=50p  t_fall=50p)

Ainputs   [pd refclk]               [pd_logic refclk_logic]  sequencer_adc
Alogic    [pd_logic refclk_logic]   [bufen_logic ready_logic] sequencer_rtl
Aoutputs  [bufen_logic ready_logic] [buf_en ready]           sequencer_dac
.ends sequencer_logic
