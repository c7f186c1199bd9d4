* ============================================================================
* tspc.sp                 true single-phase clock divide-by-2
* ============================================================================
* qb is the dynamic output of the last stage, fed back as the data input.
.subckt tspc ck q vdd12 vss

* ----------------------------------------------------------------------------
* Input latch, transparent while ck is low
* ----------------------------------------------------------------------------
* PMOS twice the NMOS, because the slow corner's PMOS is the weaker device
XP1   a1    qb    vdd12 vdd12 sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XP2   a     ck    a1    vdd12 sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN1   a     qb    vss   vss   sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u

* ----------------------------------------------------------------------------
* Precharge stage, evaluates while ck is high
* ----------------------------------------------------------------------------
* 1 um throughout keeps the divider working to 4.2 GHz at the slow corner
XP3   b     ck    vdd12 vdd12 sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN2   b     a     x     vss   sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN3   x     ck    vss   vss   sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ----------------------------------------------------------------------------
* Output stage, holds while ck is low
* ----------------------------------------------------------------------------
XP4   qb    b     vdd12 vdd12 sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN4   qb    ck    y     vss   sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XN5   y     b     vss   vss   sg13_lv_nmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ----------------------------------------------------------------------------
* Static output
* ----------------------------------------------------------------------------
* small, so a probe or the next counter stage barely loads qb
XP6   q     qb    vdd12 vdd12 sg13_lv_pmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XN6   q     qb    vss   vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
.ends tspc
