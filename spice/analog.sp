* ============================================================================
* analog.sp               analog top: core, coil and output buffers
* ============================================================================
.subckt analog vddc vdd12 vss ibias pd buf_en code0 code1 code2 code3 vtune ckp ckn

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
Xcore  tankp  tankn  vddc  vdd12  vss  ibias  pd  code0  code1  code2  code3  vtune  core
Xcoil  tankp  tankn  vddc  coil

* ----------------------------------------------------------------------------
* Buffers
* ----------------------------------------------------------------------------
Xbufp  tankp  ckp  buf_en  vdd12  vss  bufgaten  bufgatep  buffer
Xbufn  tankn  ckn  buf_en  vdd12  vss  bufgatep  bufgaten  buffer

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* coil feeds run about 100 um from the core's edge to the pads
Cw_coilp  tankp  vss  15f
Cw_coiln  tankn  vss  15f
Cw_ckp    ckp    vss  5f
Cw_ckn    ckn    vss  5f
Cw_buf_en buf_en vss  5f
* each buffer's neutralising MIM reaches the other buffer's gate across the
* 43 um between the tank pins
Cw_bufgatep  bufgatep  vss  5f
Cw_bufgaten  bufgaten  vss  5f
.ends analog
