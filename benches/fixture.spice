* ==============================================================================
* fixture.spice : sources and loads around the whole mixer
* ==============================================================================
* The including deck sets frf1 arf1 frf2 arf2 (RF tones, peak differential
* open-circuit volts), flo alo (LO, peak open-circuit volts per side), rfcm,
* rfdc (differential DC input, its sign flipped at tflip) and rsource, and
* ties or drives LO_SEL, TEST_P, TEST_N and the leg enables LEG_ON_A to C.

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}

* ------------------------------------------------------------------------------
* RF source, rsource differential
* ------------------------------------------------------------------------------
* Vrfdcp carries ac 1 only as the input source of the noise bench.
Vrfcm   rfcm    0       {rfcm}
Vrfdcp  rfdcp   rfcm    ac 1 pwl(0 {rfdc/2}  {tflip} {rfdc/2}  {tflip+1n} {-rfdc/2})
Vrfdcn  rfdcn   rfcm    pwl(0 {-rfdc/2} {tflip} {-rfdc/2} {tflip+1n} {rfdc/2})
Vrf1p   rf1p    rfdcp   sin(0 {arf1/2} {frf1})
Vrf1n   rf1n    rfdcn   sin(0 {-arf1/2} {frf1})
Vrf2p   rf2p    rf1p    sin(0 {arf2/2} {frf2})
Vrf2n   rf2n    rf1n    sin(0 {-arf2/2} {frf2})
Rrfp    rf2p    rf_p    {rsource/2}
Rrfn    rf2n    rf_n    {rsource/2}

* ------------------------------------------------------------------------------
* LO source, 100 ohm differential
* ------------------------------------------------------------------------------
Vlop    lop     0       sin(0 {alo} {flo})
Vlon    lon     0       sin(0 {-alo} {flo})
Rlop    lop     lo_p    50
Rlon    lon     lo_n    50

* ------------------------------------------------------------------------------
* Mixer and IF load
* ------------------------------------------------------------------------------
Xmixer  vdd 0 rf_p rf_n lo_p lo_n if_p if_n lo_sel test_p test_n leg_on_a leg_on_b leg_on_c  mixer_top
Rload   if_p    if_n    200
Cloadp  if_p    0       0.3p
Cloadn  if_n    0       0.3p
