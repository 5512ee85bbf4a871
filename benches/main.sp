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
Vlega   leg_on_a 0  0
Vlegb   leg_on_b 0  0
Vlegc   leg_on_c 0  0

* ------------------------------------------------------------------------------
* Bias probes
* ------------------------------------------------------------------------------
.include probes.spice
Xprobe_m1   xmixer.xcore.gm_p  xmixer.xcore.gate_p  xmixer.xcore.src_p  0    probe_gm
Xprobe_m2   xmixer.xcore.gm_n  xmixer.xcore.gate_n  xmixer.xcore.src_n  0    probe_gm
Xprobe_m7   xmixer.xcore.tail  xmixer.ib_core       0                   0    probe_tail
Xprobe_m9   xmixer.out_p       xmixer.xcore.bleed   vdd                 vdd  probe_bleed
Xprobe_m10  xmixer.out_n       xmixer.xcore.bleed   vdd                 vdd  probe_bleed

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(if_p) v(if_n) v(rf_p) v(rf_n)
save @m.xprobe_m1.xm.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xprobe_m1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xprobe_m2.xm.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xprobe_m2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xprobe_m7.xm.msky130_fd_pr__nfet_01v8_lvt[vds]  @m.xprobe_m7.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xprobe_m9.xm.msky130_fd_pr__pfet_01v8[vds]      @m.xprobe_m9.xm.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xprobe_m10.xm.msky130_fd_pr__pfet_01v8[vds]     @m.xprobe_m10.xm.msky130_fd_pr__pfet_01v8[vdsat]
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
* The probes' own vds is read, not the node difference, because the kit puts
* each device's drain and source resistance (1.3 mV at 2 mA in XM1) inside it.
let m1_margin  = @m.xprobe_m1.xm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_m1.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2_margin  = @m.xprobe_m2.xm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_m2.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m7_margin  = @m.xprobe_m7.xm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xprobe_m7.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m9_margin  = abs(@m.xprobe_m9.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_m9.xm.msky130_fd_pr__pfet_01v8[vdsat])
let m10_margin = abs(@m.xprobe_m10.xm.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe_m10.xm.msky130_fd_pr__pfet_01v8[vdsat])
let headroom_m1_mv = 1000 * vecmin(m1_margin * window + 10 * (1 - window))
let headroom_m2_mv = 1000 * vecmin(m2_margin * window + 10 * (1 - window))
let headroom_m7_mv = 1000 * vecmin(m7_margin * window + 10 * (1 - window))
let headroom_bleed_p_mv = 1000 * vecmin(m9_margin * window + 10 * (1 - window))
let headroom_bleed_n_mv = 1000 * vecmin(m10_margin * window + 10 * (1 - window))
print headroom_m1_mv headroom_m2_mv headroom_m7_mv headroom_bleed_p_mv headroom_bleed_n_mv
.endc
.end
