* p1db_toy.sp : cubic gain stage and ideal multiplier
* ==============================================================================
* The names follow the whole-circuit fixture. The pins see 100 ohm behind
* rsource, and the IF is (x - k x^3) times the LO for a pin voltage x, so
* the fundamental at the IF compresses as 1 - 3/4 k A^2 exactly.
.param frf1=1.4e9 arf1=0.0803 flo=1.3e9 rsource=20
.param cubic=1.5 ifgain=4

Vrf     rfs     0       sin(0 {arf1} {frf1})
Rrfp    rfs     rf_p    {rsource/2}
Rrfn    0       rf_n    {rsource/2}
Rin     rf_p    rf_n    100

Bif     if_p    0       V = ifgain * (v(rf_p, rf_n) - cubic * v(rf_p, rf_n) * v(rf_p, rf_n) * v(rf_p, rf_n)) * sin(2 * pi * flo * time)
Vifn    if_n    0       0
Rload   if_p    if_n    200
