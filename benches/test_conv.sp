* ==============================================================================
* test_conv.sp : conversion gain at 1.0 GHz RF beside test mode
* ==============================================================================
.param frf1=1.0e9 arf1=0.0803 frf2=1.42e9 arf2=0
.param flo=0.9e9  alo=0.447   rfcm=1.10   rfdc=0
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
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(if_p) v(if_n) v(rf_p) v(rf_n)
tran 5p 30n 0 5p
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
set nfreqs=12
set fourgridsize=2048
fourier 100e6 ifd rfd
let conv_1g0_db = db(fourier11[1][1] / fourier12[1][10])
print conv_1g0_db
.endc
.end
