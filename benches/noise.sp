* ==============================================================================
* noise.sp : SSB noise figure estimate with the LO frozen
* ==============================================================================
.param frf1=1.4e9 arf1=0     frf2=1.42e9 arf2=0
.param flo=1.3e9  alo=0      rfcm=1.10   rfdc=0
.param rsource=100 tflip=1
.include fixture.spice
.include ../cells/mixer_top.spice

* ------------------------------------------------------------------------------
* Quad frozen in the POS state through the test pins
* ------------------------------------------------------------------------------
Vlosel  lo_sel  0  {vdd}
Vtestp  test_p  0  {vdd}
Vtestn  test_n  0  0
Vlega   leg_on_a 0  0
Vlegb   leg_on_b 0  0
Vlegc   leg_on_c 0  0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The source resistors' share of the output noise gives the frozen noise
* figure. A square-wave LO folds the white noise ahead of the quad with
* (pi/2)^2 while the signal keeps (2/pi)^2, which adds 3.92 dB.
.control
set num_threads=1
optran 1 1 1 0 10u 0
noise v(if_p,if_n) vrfdcp lin 1 100e6 100e6 1
let source_share = (onoise_rrfp^2 + onoise_rrfn^2) / onoise_spectrum^2
let nf_frozen_db = -10 * log10(source_share)
let nf_ssb_db = nf_frozen_db + 3.92
let output_noise_nv = 1e9 * onoise_spectrum

* res_high_po thermal noise, shown on the IF buffer's input resistor because
* the extracted core renumbers its own resistors
let poly_thermal_nv = 1e9 * onoise_r.xmixer.xifbuf.xrp.rbody_thermal
print output_noise_nv poly_thermal_nv nf_frozen_db nf_ssb_db
.endc
.end
