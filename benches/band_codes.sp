* ==============================================================================
* band_codes.sp : conversion gain at the RF band ends with GAIN at a code
* ==============================================================================
.param code=3
.param frf1=1.0e9 arf1={0.0803*pow(10,0.15*code)} frf2=1.42e9 arf2=0
.param flo=0.9e9  alo=0.447   rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.include fixture.spice
.include ../cells/mixer_top.spice

.include logic_static.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The LO sits 100 MHz below the RF, so the IF stays at 100 MHz. The co-simulated
* logic allows one transient in a run, so tools/band_codes_bench.py runs this
* deck once for each band end.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(if_p) v(if_n) v(rf_p) v(rf_n)
tran 5p 30n 0 5p
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
linearize ifd rfd
let rf_hz = 1.0e9
let wif = 2 * pi * 100e6 * time
let wrf = 2 * pi * rf_hz * time
let window = time ge 20e-9
let if_amplitude = sqrt(mean(ifd * cos(wif) * window) ^ 2 + mean(ifd * sin(wif) * window) ^ 2)
let rf_amplitude = sqrt(mean(rfd * cos(wrf) * window) ^ 2 + mean(rfd * sin(wrf) * window) ^ 2)
let gain_db = db(if_amplitude / rf_amplitude)
print gain_db
.endc
.end
