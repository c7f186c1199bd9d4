* ============================================================================
* skavco.sp               macro top: analog top and wake-up sequencer
* ============================================================================
* The including deck includes the kit's standard-cell netlist and a definition
* of sequencer_logic.
.subckt skavco vddc vdd12 vss ibias pd refclk code0 code1 code2 code3 vtune ckp ckn ready

Xanalog     vddc  vdd12  vss  ibias  pd  buf_en  code0  code1  code2  code3  vtune  ckp  ckn  analog
Xsequencer  pd    refclk buf_en  ready  vdd12  vss  sequencer

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_pd     pd     vss  10f
Cw_refclk refclk vss  10f
Cw_ready  ready  vss  5f
.ends skavco
