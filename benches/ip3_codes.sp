* ==============================================================================
* ip3_codes.sp : two-tone input IP3 with GAIN at a code
* ==============================================================================
.param code=3
.param frf1=1.38e9 arf1={0.0803*pow(10,0.15*code)} frf2=1.42e9 arf2={0.0803*pow(10,0.15*code)}
.param flo=1.3e9   alo=0.447   rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.include fixture.spice
.include ../cells/mixer_top.spice

* Tones rise 3 dB with each step of the code, so the IF level stays that of
* code 0.
.include logic_static.spice
Vcode   code_level 0  {code}

.option reltol=1e-4

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* IF tones at 80 and 120 MHz, third-order products at 40 and 160 MHz, all on
* the 20 MHz grid of the last 50 ns. The logic block closes the legs about
* 1 ns into the run, and the third-order products settle over the next
* 200 ns, so the run lasts 270 ns and fourier reads 220 to 270 ns. Input
* power is each tone's pin voltage in 100 ohm, and the larger third-order
* product sets the figure. The row asks for +5 + 3k dBm in code k, so
* iip3_less_3k_dbm is held to +5 dBm.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(code_level)
tran 5p 270n 0 5p

meas tran code_value find v(code_level) at=10n
let ifd   = v(if_p) - v(if_n)
let rfd   = v(rf_p) - v(rf_n)
set nfreqs=74
set fourgridsize=4096
fourier 20e6 ifd rfd

let pin_dbm  = 10 * log10((fourier12[1][69]^2 + fourier12[1][71]^2) / 4 / 100 / 1e-3)
let if_fund  = (fourier11[1][4] + fourier11[1][6]) / 2
let if_im3   = (fourier11[1][2] + fourier11[1][8] + abs(fourier11[1][2] - fourier11[1][8])) / 2
let iip3_dbm = pin_dbm + db(if_fund / if_im3) / 2
let iip3_less_3k_dbm = iip3_dbm - 3 * code_value
print code_value pin_dbm iip3_dbm iip3_less_3k_dbm
.endc
.end
