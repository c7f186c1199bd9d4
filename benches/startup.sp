startup: negative conductance at the core's tank ports over tank loss
* ============================================================================
* startup.sp              start-up margin of every code at VTUNE 0.2 V
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include spice/analog.sp
.include benches/mirror.sp

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut   vddc  vdd12  0  ibias  pd  buf_en  code0  code1  code2  code3  vtune  ckp  ckn  analog

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Xdivp  ckp  divp  vdd12  0  tspc
Xdivn  ckn  divn  vdd12  0  tspc

.include benches/startup_common.sp
.end
