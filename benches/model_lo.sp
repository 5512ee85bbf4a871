* ==============================================================================
* model_lo.sp : LO buffer waveform at the quad gates, RF quiet
* ==============================================================================
.param frf1=1.4e9 arf1=0 frf2=1.42e9 arf2=0
.param flo=1.3e9  alo=0.447   rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.include fixture.spice
.include ../cells/mixer_top.spice

Vlosel  lo_sel  0  0
Vtestp  test_p  0  0
Vtestn  test_n  0  0
Vlega   leg_on_a 0  0
Vlegb   leg_on_b 0  0
Vlegc   leg_on_c 0  0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The last 13 LO periods, written for the fit of the model's LO stage.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(lo_p) v(lo_n) v(xmixer.lob_p) v(xmixer.lob_n)
tran 2p 20n 10n 2p
let lod  = v(lo_p) - v(lo_n)
let lobd = v(xmixer.lob_p) - v(xmixer.lob_n)
wrdata lo_waves.txt lod lobd
.endc
.end
