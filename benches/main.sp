* ==============================================================================
* main.sp : whole mixer converting at 1.4 GHz RF
* ==============================================================================
.param frf1=1.4e9 arf1=0.0803 frf2=1.42e9 arf2=0
.param flo=1.3e9  alo=0.447   rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.include fixture.spice
.include ../cells/mixer_top.spice

Vlosel  lo_sel  0  0
Vtestp  test_p  0  0
Vtestn  test_n  0  0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(if_p) v(if_n) v(rf_p) v(rf_n)
save @m.xmixer.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmixer.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmixer.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmixer.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xmixer.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xmixer.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 5p 30n 0 5p

* conversion gain, last 10 ns on the 100 MHz grid
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
set nfreqs=16
set fourgridsize=2048
fourier 100e6 ifd rfd
wrdata main_waves.txt ifd rfd
let gain_db = db(fourier11[1][1] / fourier12[1][14])
print gain_db

* headroom over the last 13 LO periods
let window = time ge 20e-9
let m1_margin = @m.xmixer.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmixer.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2_margin = @m.xmixer.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmixer.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m7_margin = @m.xmixer.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmixer.xcore.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let headroom_m1_mv = 1000 * vecmin(m1_margin * window + 10 * (1 - window))
let headroom_m2_mv = 1000 * vecmin(m2_margin * window + 10 * (1 - window))
let headroom_m7_mv = 1000 * vecmin(m7_margin * window + 10 * (1 - window))
print headroom_m1_mv headroom_m2_mv headroom_m7_mv
.endc
.end
