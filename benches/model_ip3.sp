* ==============================================================================
* model_ip3.sp : model two-tone input IP3 at 1.38 and 1.42 GHz
* ==============================================================================
.param frf1=1.38e9 arf1=0.0803 frf2=1.42e9 arf2=0.0803
.param flo=1.3e9   alo=0.447   rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.include fixture.spice
.include ../model/mixer_top_model.spice

Vlosel  lo_sel  0  0
Vtestp  test_p  0  0
Vtestn  test_n  0  0
Vlega   leg_on_a 0  0
Vlegb   leg_on_b 0  0
Vlegc   leg_on_c 0  0

* The third-order products of -30 dBm tones lie 80 dB under the IF tones.
.option reltol=1e-6

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* As in ip3.sp: IF tones at 80 and 120 MHz, third-order products at 40 and
* 160 MHz on the 20 MHz grid of the last 50 ns. The load terminal carries the
* core's differential output.
.control
set num_threads=1
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xmixer.load)
tran 5p 70n 0 5p
let ifd   = v(if_p) - v(if_n)
let cored = v(xmixer.load)
let rfd   = v(rf_p) - v(rf_n)
set nfreqs=72
set fourgridsize=4096
fourier 20e6 ifd cored rfd
let pin_dbm   = 10 * log10((fourier13[1][69]^2 + fourier13[1][71]^2) / 4 / 100 / 1e-3)
let if_fund   = (fourier11[1][4] + fourier11[1][6]) / 2
let if_im3    = (fourier11[1][2] + fourier11[1][8] + abs(fourier11[1][2] - fourier11[1][8])) / 2
let core_fund = (fourier12[1][4] + fourier12[1][6]) / 2
let core_im3  = (fourier12[1][2] + fourier12[1][8] + abs(fourier12[1][2] - fourier12[1][8])) / 2
let iip3_dbm      = pin_dbm + db(if_fund / if_im3) / 2
let iip3_core_dbm = pin_dbm + db(core_fund / core_im3) / 2
let if_fund_dbm = 10 * log10(if_fund^2 / 2 / 200 / 1e-3)
let if_im3_dbm  = 10 * log10(if_im3^2 / 2 / 200 / 1e-3)
print pin_dbm iip3_dbm iip3_core_dbm if_fund_dbm if_im3_dbm
.endc
.end
