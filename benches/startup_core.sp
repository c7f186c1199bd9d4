startup_core: negative conductance of the core alone over its tank loss
* ============================================================================
* startup_core.sp         start-up margin of the core and coil alone
* ============================================================================

* ----------------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------------
.include spice/core.sp
.include benches/mirror.sp

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
* The coil model comes with the configuration's models, since it is never
* drawn. The buffers, dividers and the coil's feed wiring are left out, so
* the tank is lighter and its loss lower than in the macro.
.subckt core_coil vddc vdd12 vss ibias pd code0 code1 code2 code3 vtune
Xcore  tankp  tankn  vddc  vdd12  vss  ibias  pd  code0  code1  code2  code3  vtune  core
Xcoil  tankp  tankn  vddc  coil
.ends core_coil

Xdut   vddc  vdd12  0  ibias  pd  code0  code1  code2  code3  vtune  core_coil

.include benches/startup_common.sp
.end
