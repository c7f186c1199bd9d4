* ============================================================================
* core.sp                 drawn VCO core without the coil
* ============================================================================
.include pair.sp
.include bias.sp
.include footer.sp
.include array.sp
.include varactor.sp

.subckt core tankp tankn vddc vdd12 vss ibias pd code0 code1 code2 code3 vtune

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xpair    tankp  tankn  gatep  gaten  bias  cs  hold  close  vdd12  vss  pair
Xbias    ibias  bias   pd     pdb    vdd12 vss                         bias
Xfooter  cs     pd     pdb    vdd12  vss                               footer
Xarray   tankp  tankn  code0  code1  code2  code3  vddc  vdd12  vss    array
Xvar     tankp  tankn  vtune  pd     bias   hold   close  vdd12  vss  varactor

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
* centres the band on the extracted core, whose wiring adds to each tank
* node: equal margin to the top of the band at slow and to its bottom at fast
XCFP  tankp  vss  cap_cmim  w=8.2u  l=8.2u
XCFN  tankn  vss  cap_cmim  w=8.2u  l=8.2u

.ends core
