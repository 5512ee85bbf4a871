* ==============================================================================
* model_conv.sp : model converting, gain at three IF frequencies
* ==============================================================================
.param frf1=1.4e9 arf1=0.0803 frf2=1.42e9 arf2=0
.param flo=1.3e9  alo=0.447   rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.include fixture.spice
.include ../model/mixer_top_model.spice

Vlosel  lo_sel  0  0
Vtestp  test_p  0  0
Vtestn  test_n  0  0
Vlega   leg_on_a 0  0
Vlegb   leg_on_b 0  0
Vlegc   leg_on_c 0  0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Every tone holds whole periods of the grid fgrid in the last 100 ns. The IF
* is harmonic nif and the RF harmonic nrf of that grid. The model bench
* rewrites the three lets and the tones above.
.control
set num_threads=1
let fgrid = 10e6
let nif = 10
let nrf = 140
set nfreqs=200
set fourgridsize=16384
save v(if_p) v(if_n) v(rf_p) v(rf_n)
tran 5p 130n 0 5p
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
fourier $&fgrid ifd rfd
let gain_db = db(fourier11[1][$&nif] / fourier12[1][$&nrf])
print gain_db
.endc
.end
