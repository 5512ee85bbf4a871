* ==============================================================================
* ifband.sp : conversion gain across the IF band at LO 1.3 GHz
* ==============================================================================
.param frf1=1.35e9 arf1=0.0803 frf2=1.42e9 arf2=0
.param flo=1.3e9   alo=0.447   rfcm=1.10   rfdc=0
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
* RF at 1.35, 1.40 and 1.50 GHz gives IF 50, 100 and 200 MHz. Every tone,
* the LO too, holds whole periods in the last 20 ns, so one 50 MHz grid
* serves all three runs. Each reset starts a new plot, so earlier figures are
* carried in variables.
.control
set num_threads=1
optran 1 1 1 0 10u 0
set nfreqs=32
set fourgridsize=4096
save v(if_p) v(if_n) v(rf_p) v(rf_n)

tran 5p 40n 0 5p
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
fourier 50e6 ifd rfd
let gain_50m_db = db(fourier11[1][1] / fourier12[1][27])
set gain_low = "$&gain_50m_db"

alterparam frf1=1.40e9
reset
tran 5p 40n 0 5p
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
fourier 50e6 ifd rfd
let gain_100m_db = db(fourier21[1][2] / fourier22[1][28])
set gain_mid = "$&gain_100m_db"

alterparam frf1=1.50e9
reset
tran 5p 40n 0 5p
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
fourier 50e6 ifd rfd
let gain_200m_db = db(fourier31[1][4] / fourier32[1][30])

let gain_50m_db = $gain_low
let gain_100m_db = $gain_mid
let droop_50m_db = gain_50m_db - gain_100m_db
let droop_200m_db = gain_200m_db - gain_100m_db
print gain_50m_db gain_100m_db gain_200m_db droop_50m_db droop_200m_db
.endc
.end
