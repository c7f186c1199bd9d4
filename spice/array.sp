* ============================================================================
* array.sp                4-bit binary differential capacitor bank
* ============================================================================
.subckt array tankp tankn code0 code1 code2 code3 vddc vdd12 vss

* ----------------------------------------------------------------------------
* Bit 0, 1 unit per side
* ----------------------------------------------------------------------------
XC0p0  tankp  sw0p  cap_cmim  w=3.65u  l=3.65u
XC0n0  tankn  sw0n  cap_cmim  w=3.65u  l=3.65u
* 8 um per unit keeps the MSB switch Q above 30 at the slow corner
XMS0  sw0p  gate0  sw0n  vss  sg13_lv_nmos  w=8u  l=0.13u  ng=2  ad=1.52p as=2.72p pd=8.76u ps=17.36u
* switch nodes sit at VDDC in both states, so an on switch never sees
* more than VDD12 - VDDC across its oxide
XRB0p  sw0p  vddc  vss  rhigh  w=0.5u  l=20u
XRB0n  sw0n  vddc  vss  rhigh  w=0.5u  l=20u
* minimum drivers, the switch gates only move with CODE
XMN0a  code0b  code0  vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP0a  code0b  code0  vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN0b  gate0   code0b vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP0b  gate0   code0b vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Bit 1, 2 units per side
* ----------------------------------------------------------------------------
XC1p0  tankp  sw1p  cap_cmim  w=3.65u  l=3.65u
XC1p1  tankp  sw1p  cap_cmim  w=3.65u  l=3.65u
XC1n0  tankn  sw1n  cap_cmim  w=3.65u  l=3.65u
XC1n1  tankn  sw1n  cap_cmim  w=3.65u  l=3.65u
XMS1  sw1p  gate1  sw1n  vss  sg13_lv_nmos  w=16u  l=0.13u  ng=4  ad=3.04p as=4.24p pd=17.52u ps=26.12u
XRB1p  sw1p  vddc  vss  rhigh  w=0.5u  l=20u
XRB1n  sw1n  vddc  vss  rhigh  w=0.5u  l=20u
XMN1a  code1b  code1  vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP1a  code1b  code1  vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN1b  gate1   code1b vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP1b  gate1   code1b vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Bit 2, 4 units per side
* ----------------------------------------------------------------------------
XC2p0  tankp  sw2p  cap_cmim  w=3.65u  l=3.65u
XC2p1  tankp  sw2p  cap_cmim  w=3.65u  l=3.65u
XC2p2  tankp  sw2p  cap_cmim  w=3.65u  l=3.65u
XC2p3  tankp  sw2p  cap_cmim  w=3.65u  l=3.65u
XC2n0  tankn  sw2n  cap_cmim  w=3.65u  l=3.65u
XC2n1  tankn  sw2n  cap_cmim  w=3.65u  l=3.65u
XC2n2  tankn  sw2n  cap_cmim  w=3.65u  l=3.65u
XC2n3  tankn  sw2n  cap_cmim  w=3.65u  l=3.65u
XMS2  sw2p  gate2  sw2n  vss  sg13_lv_nmos  w=32u  l=0.13u  ng=8  ad=6.08p as=7.28p pd=35.04u ps=43.64u
XRB2p  sw2p  vddc  vss  rhigh  w=0.5u  l=20u
XRB2n  sw2n  vddc  vss  rhigh  w=0.5u  l=20u
XMN2a  code2b  code2  vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2a  code2b  code2  vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN2b  gate2   code2b vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP2b  gate2   code2b vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Bit 3, 8 units per side
* ----------------------------------------------------------------------------
XC3p0  tankp  sw3p  cap_cmim  w=3.65u  l=3.65u
XC3p1  tankp  sw3p  cap_cmim  w=3.65u  l=3.65u
XC3p2  tankp  sw3p  cap_cmim  w=3.65u  l=3.65u
XC3p3  tankp  sw3p  cap_cmim  w=3.65u  l=3.65u
XC3p4  tankp  sw3p  cap_cmim  w=3.65u  l=3.65u
XC3p5  tankp  sw3p  cap_cmim  w=3.65u  l=3.65u
XC3p6  tankp  sw3p  cap_cmim  w=3.65u  l=3.65u
XC3p7  tankp  sw3p  cap_cmim  w=3.65u  l=3.65u
XC3n0  tankn  sw3n  cap_cmim  w=3.65u  l=3.65u
XC3n1  tankn  sw3n  cap_cmim  w=3.65u  l=3.65u
XC3n2  tankn  sw3n  cap_cmim  w=3.65u  l=3.65u
XC3n3  tankn  sw3n  cap_cmim  w=3.65u  l=3.65u
XC3n4  tankn  sw3n  cap_cmim  w=3.65u  l=3.65u
XC3n5  tankn  sw3n  cap_cmim  w=3.65u  l=3.65u
XC3n6  tankn  sw3n  cap_cmim  w=3.65u  l=3.65u
XC3n7  tankn  sw3n  cap_cmim  w=3.65u  l=3.65u
XMS3  sw3p  gate3  sw3n  vss  sg13_lv_nmos  w=64u  l=0.13u  ng=16  ad=12.16p as=13.36p pd=70.08u ps=78.68u
XRB3p  sw3p  vddc  vss  rhigh  w=0.5u  l=20u
XRB3n  sw3n  vddc  vss  rhigh  w=0.5u  l=20u
XMN3a  code3b  code3  vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3a  code3b  code3  vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMN3b  gate3   code3b vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMP3b  gate3   code3b vdd12  vdd12  sg13_lv_pmos  w=1u    l=0.13u  ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends array
