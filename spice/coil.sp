* ============================================================================
* coil.sp                 lumped centre-tapped tank coil model
* ============================================================================
* A model only, never drawn. The kit has no inductor model, so the coil is
* two coupled halves with their series loss; k = 0.6 puts the common-mode
* resonance near twice the carrier.
.subckt coil tankp tankn ctap

* ----------------------------------------------------------------------------
* Halves
* ----------------------------------------------------------------------------
* 2 x 3.44 nH x (1 + 0.6) = 11 nH differential
L1   tankp  mid1   3.44n
L2   ctap   mid2   3.44n
K12  L1     L2     0.6

* 2 x 7.0 ohm gives Q = 12 differential at 2.44 GHz
R1   mid1   ctap   7.0
R2   mid2   tankn  7.0
.ends coil
