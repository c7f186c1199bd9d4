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
* Each buffer's gate joins its own feedback pin, and its neutralising MIM
* reaches the other buffer's gate, on straps across the axis between the
* two mirrored cells.
Xbufp  tankp  bufgatep  bufgatep  ckp  buf_en  vdd12  vss  bufgaten  buffer_core
Xbufn  tankn  bufgaten  bufgaten  ckn  buf_en  vdd12  vss  bufgatep  buffer_core

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* coil feeds run about 100 um from the core's edge to the pads
Cw_coilp  tankp  vss  15f
Cw_coiln  tankn  vss  15f
Cw_ckp    ckp    vss  5f
Cw_ckn    ckn    vss  5f
Cw_buf_en buf_en vss  5f
.ends analog
