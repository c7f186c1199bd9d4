seq_cosim: wake-up sequencer RTL in d_cosim between kit cells
* ============================================================================
* seq_cosim.sp            sequencer wake-up count in co-simulation
* ============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/sequencer.sp
.include spice/sequencer_rtl.sp

* Output delay near the kit flop's clock-to-output time at typical (200 ps).
.model sequencer_rtl d_cosim (simulation="ivlng"
+                             sim_args=["$ROOT/build/rtl/sequencer.vvp"]
+                             delay=200p)

* ----------------------------------------------------------------------------
* Supply and sources
* ----------------------------------------------------------------------------
Vvdd12    vdd12          0  {vdd12}
Vrefclk   refclk_source  0  PULSE(0 {vdd12} 5n 50p 50p 15.575n 31.25n)
Vpd       pd_source      0  PWL(0 {vdd12} 200n {vdd12} 200.05n 0)

Rrefclk   refclk_source  refclk  1k
Rpd       pd_source      pd      1k

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
Xsequencer  pd  refclk  buf_en  ready  vdd12  0  sequencer

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* enable inputs of the two clock buffers and the READY pin, with wiring
Xbufen_load_p  bufen_load_p  buf_en  vdd12  0  sg13g2_inv_1
Xbufen_load_n  bufen_load_n  buf_en  vdd12  0  sg13g2_inv_1
Xready_load    ready_load    ready   vdd12  0  sg13g2_inv_1
Cbufen_wire    buf_en        0       10f
Cready_wire    ready         0       10f

* ----------------------------------------------------------------------------
* Run and count
* ----------------------------------------------------------------------------
.control
save v(vdd12) v(pd) v(refclk) v(buf_en) v(ready)
tran 10p 1u 0 20p

let half     = 0.5 * v(vdd12)[0]
let points   = length(time)
let late     = 1

* Samples on the wrong side of mid-rail are pushed 1 s late, so vecmin gives
* the first sample past each event.
let t_release = vecmin(time + late * (v(pd) gt half))
let t_bufen   = vecmin(time + late * (v(buf_en) lt half))
let t_ready   = vecmin(time + late * (v(ready) lt half))

* REFCLK rising edges, each stamped with its first sample above mid-rail
let clock_high = v(refclk) gt half
let rising     = clock_high[1,points-1] and not clock_high[0,points-2]
let stamp      = time[1,points-1]

* both outputs while PD is high
let pd_window  = time lt t_release
let bufen_peak = vecmax(v(buf_en) * pd_window)
let ready_peak = vecmax(v(ready) * pd_window)
let pd_peak_mv = 500 * (bufen_peak + ready_peak + abs(bufen_peak - ready_peak))
echo pd_outputs_max_mv = $&pd_peak_mv

if t_bufen < late
  let counted = rising and (stamp gt t_release) and (stamp le t_bufen)
  let bufen_cycles = floor(mean(counted) * (points - 1) + 0.5)
  echo bufen_cycles = $&bufen_cycles
else
  echo error: BUF_EN never rose
end

if t_ready < late
  let counted = rising and (stamp gt t_bufen) and (stamp le t_ready)
  let ready_delay_cycles = floor(mean(counted) * (points - 1) + 0.5)
  echo ready_delay_cycles = $&ready_delay_cycles
else
  echo error: READY never rose
end

let ready_high = v(ready)[points-1] gt half
echo ready_high = $&ready_high
.endc

.end
