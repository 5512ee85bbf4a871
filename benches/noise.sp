* ==============================================================================
* noise.sp : SSB noise figure estimate with the LO frozen
* ==============================================================================
.param frf1=1.4e9 arf1=0     frf2=1.42e9 arf2=0
.param flo=1.3e9  alo=0      rfcm=1.10   rfdc=0
.param rsource=100 tflip=1 code=0
.include fixture.spice
.include ../cells/mixer_top.spice

* ------------------------------------------------------------------------------
* Quad frozen in the POS state through the test pins
* ------------------------------------------------------------------------------
Vlosel  lo_sel  0  {vdd}
Vtestp  test_p  0  {vdd}
Vtestn  test_n  0  0

* ------------------------------------------------------------------------------
* Leg enables tied as the gain decoder sets them for code
* ------------------------------------------------------------------------------
* .noise has no co-simulation, and the frozen quad needs the test pins, which
* make the decoder select code 0. The thermometer is tied here instead.
Vlega   leg_on_a 0  {vdd*min(code,1)}
Vlegb   leg_on_b 0  {vdd*min(max(code-1,0),1)}
Vlegc   leg_on_c 0  {vdd*max(code-2,0)}
Vcode   code_level 0  {code}

* ------------------------------------------------------------------------------
* Poly resistor outside the IP
* ------------------------------------------------------------------------------
* Extraction renumbers the blocks' own resistors, so the thermal noise of
* res_high_po is shown on this one. Ipoly carries no DC current, which keeps
* flicker noise out, and is the input of the resistor's AC and noise runs.
Xpoly   poly    0  0  sky130_fd_pr__res_high_po w=5.73 l=13.5
Ipoly   0       poly  dc 0 ac 1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The source resistors' share of the output noise gives the frozen noise
* figure. A square-wave LO folds the white noise ahead of the quad with
* (pi/2)^2 while the signal keeps (2/pi)^2, which adds 3.92 dB.
.control
set num_threads=1
optran 1 1 1 0 10u 0
op
let code_value = v(code_level)
let legs_on = (v(leg_on_a) + v(leg_on_b) + v(leg_on_c)) / v(vdd)
print code_value legs_on
set code_value = "$&code_value"

* whole chain at the IF
noise v(if_p,if_n) vrfdcp lin 1 100e6 100e6 1
let source_share = (onoise_rrfp^2 + onoise_rrfn^2) / onoise_spectrum^2
let nf_frozen_db = -10 * log10(source_share)
let nf_ssb_db = nf_frozen_db + 3.92
let output_noise_nv = 1e9 * onoise_spectrum
print output_noise_nv nf_frozen_db nf_ssb_db
set source_share = "$&source_share"

* gate network at the IF and at the RF
* The legs reach the gates through MIMs that pass 1.4 GHz but not 100 MHz, so
* the run above reads the bank wrongly in codes 1 to 3. The gates are read at
* both frequencies, and the rest of the chain is taken as its noise referred
* to the gates, found at the IF, where the two runs overlap.
noise v(xmixer.xcore.gate_p,xmixer.xcore.gate_n) vrfdcp lin 1 100e6 100e6 1
let gate_source = onoise_rrfp^2 + onoise_rrfn^2
let gate_factor = onoise_spectrum^2 / gate_source
let rest_at_gate = (1 / $source_share - gate_factor) * gate_source
let gate_nf_if_db = 10 * log10(gate_factor)
let rest_at_gate_nv = 1e9 * sqrt(rest_at_gate)
print gate_nf_if_db rest_at_gate_nv
set rest_at_gate = "$&rest_at_gate"

noise v(xmixer.xcore.gate_p,xmixer.xcore.gate_n) vrfdcp lin 1 1.4e9 1.4e9 1
let gate_source = onoise_rrfp^2 + onoise_rrfn^2
let gate_factor = onoise_spectrum^2 / gate_source
let gate_nf_rf_db = 10 * log10(gate_factor)
let nf_rf_frozen_db = 10 * log10(gate_factor + $rest_at_gate / gate_source)
let nf_ssb_rf_db = nf_rf_frozen_db + 3.92
let nf_ssb_rf_less_3k_db = nf_ssb_rf_db - 3 * $code_value
print gate_nf_rf_db nf_rf_frozen_db nf_ssb_rf_db nf_ssb_rf_less_3k_db

* poly thermal noise against sqrt(4kTR)
* R is the real part of the impedance that Ipoly sees, and T is the
* temperature of the resistor's body.
ac lin 1 100e6 100e6
let poly_ohm = real(v(poly))
let poly_kelvin = @r.xpoly.rbody[temp] + 273.15
print poly_ohm poly_kelvin
set poly_ohm = "$&poly_ohm"
set poly_kelvin = "$&poly_kelvin"

noise v(poly) ipoly lin 1 100e6 100e6 1
let poly_thermal_nv = 1e9 * onoise_spectrum
let poly_thermal_ratio = onoise_spectrum / sqrt(4 * boltz * $poly_kelvin * $poly_ohm)
print poly_thermal_nv poly_thermal_ratio
.endc
.end
