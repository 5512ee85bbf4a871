* ==============================================================================
* ip3.sp : two-tone input IP3 at 1.38 and 1.42 GHz
* ==============================================================================
.param frf1=1.38e9 arf1=0.0803 frf2=1.42e9 arf2=0.0803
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
* Quad current probes
* ------------------------------------------------------------------------------
.include probes.spice
Xprobe_m3  xmixer.out_n  xmixer.lob_p  xmixer.xcore.gm_p  0  probe_quad
Xprobe_m4  xmixer.out_p  xmixer.lob_n  xmixer.xcore.gm_p  0  probe_quad
Xprobe_m5  xmixer.out_p  xmixer.lob_p  xmixer.xcore.gm_n  0  probe_quad
Xprobe_m6  xmixer.out_n  xmixer.lob_n  xmixer.xcore.gm_n  0  probe_quad

.option reltol=1e-4

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* IF tones at 80 and 120 MHz, third-order products at 40 and 160 MHz, all on
* the 20 MHz grid of the last 50 ns. Input power is each tone's pin voltage
* in 100 ohm, and the larger third-order product sets the figure.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xmixer.out_p) v(xmixer.out_n)
save @m.xprobe_m3.xm.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xprobe_m4.xm.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xprobe_m5.xm.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xprobe_m6.xm.msky130_fd_pr__nfet_01v8_lvt[id]
tran 5p 70n 0 5p

let ifd   = v(if_p) - v(if_n)
let cored = v(xmixer.out_p) - v(xmixer.out_n)
let rfd   = v(rf_p) - v(rf_n)

* gm pair output at the RF, quad output at the IF, from the probe currents
let gmd   = @m.xprobe_m3.xm.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xprobe_m4.xm.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xprobe_m5.xm.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xprobe_m6.xm.msky130_fd_pr__nfet_01v8_lvt[id]
let quadd = @m.xprobe_m4.xm.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xprobe_m5.xm.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xprobe_m3.xm.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xprobe_m6.xm.msky130_fd_pr__nfet_01v8_lvt[id]
set nfreqs=74
set fourgridsize=4096
fourier 20e6 ifd cored rfd gmd quadd

let pin_dbm   = 10 * log10((fourier13[1][69]^2 + fourier13[1][71]^2) / 4 / 100 / 1e-3)
let if_fund   = (fourier11[1][4] + fourier11[1][6]) / 2
let if_im3    = (fourier11[1][2] + fourier11[1][8] + abs(fourier11[1][2] - fourier11[1][8])) / 2
let core_fund = (fourier12[1][4] + fourier12[1][6]) / 2
let core_im3  = (fourier12[1][2] + fourier12[1][8] + abs(fourier12[1][2] - fourier12[1][8])) / 2
let iip3_dbm      = pin_dbm + db(if_fund / if_im3) / 2
let iip3_core_dbm = pin_dbm + db(core_fund / core_im3) / 2

* IM3 of the gm current at 1.34 and 1.46 GHz, of the quad current at 40 and 160 MHz
let gm_fund   = (fourier14[1][69] + fourier14[1][71]) / 2
let gm_im3    = (fourier14[1][67] + fourier14[1][73] + abs(fourier14[1][67] - fourier14[1][73])) / 2
let quad_fund = (fourier15[1][4] + fourier15[1][6]) / 2
let quad_im3  = (fourier15[1][2] + fourier15[1][8] + abs(fourier15[1][2] - fourier15[1][8])) / 2
let iip3_gm_dbm   = pin_dbm + db(gm_fund / gm_im3) / 2
let iip3_quad_dbm = pin_dbm + db(quad_fund / quad_im3) / 2

* quad pair currents over the last 50 ns
let window = time ge 20e-9
let pair_p = @m.xprobe_m3.xm.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xprobe_m4.xm.msky130_fd_pr__nfet_01v8_lvt[id]
let pair_n = @m.xprobe_m5.xm.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xprobe_m6.xm.msky130_fd_pr__nfet_01v8_lvt[id]
let quad_min_p_ma = 1000 * vecmin(pair_p * window + 1 * (1 - window))
let quad_min_n_ma = 1000 * vecmin(pair_n * window + 1 * (1 - window))
print pin_dbm iip3_dbm iip3_core_dbm iip3_quad_dbm iip3_gm_dbm quad_min_p_ma quad_min_n_ma
.endc
.end
