* ==============================================================================
* band.sp : conversion gain at the RF band ends and centre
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
* The LO sits 100 MHz below each RF, so the IF stays at 100 MHz. Each reset
* starts a new plot, so earlier figures are carried in variables.
.control
set num_threads=1
optran 1 1 1 0 10u 0
set nfreqs=20
set fourgridsize=2048
save v(if_p) v(if_n) v(rf_p) v(rf_n)

tran 5p 30n 0 5p
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
fourier 100e6 ifd rfd
let gain_1g0_db = db(fourier11[1][1] / fourier12[1][10])
set gain_low = "$&gain_1g0_db"

alterparam frf1=1.4e9
alterparam flo=1.3e9
reset
tran 5p 30n 0 5p
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
fourier 100e6 ifd rfd
let gain_1g4_db = db(fourier21[1][1] / fourier22[1][14])
set gain_mid = "$&gain_1g4_db"

alterparam frf1=1.8e9
alterparam flo=1.7e9
reset
tran 5p 30n 0 5p
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
fourier 100e6 ifd rfd
let gain_1g8_db = db(fourier31[1][1] / fourier32[1][18])

let gain_1g0_db = $gain_low
let gain_1g4_db = $gain_mid
let droop_db = gain_1g8_db - gain_1g0_db
print gain_1g0_db gain_1g4_db gain_1g8_db droop_db
.endc
.end
