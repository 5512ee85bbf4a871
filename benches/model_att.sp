* ==============================================================================
* model_att.sp : gate attenuation at 1.4 GHz with GAIN at a code, LO held
* ==============================================================================
.param code=0
.param frf1=1.4e9 arf1=0 frf2=1.42e9 arf2=0
.param flo=1.3e9  alo=0  rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.include fixture.spice
.include ../cells/mixer_top.spice

* The co-simulated logic runs only in transients, so this fitting run ties
* the leg enables as the decoder sets them for the code.
Vlosel  lo_sel   0  0
Vtestp  test_p   0  0
Vtestn  test_n   0  0
Vlega   leg_on_a 0  {code >= 1 ? vdd : 0}
Vlegb   leg_on_b 0  {code >= 2 ? vdd : 0}
Vlegc   leg_on_c 0  {code >= 3 ? vdd : 0}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Vrfdcp carries the AC drive and Vrfdcn is given the opposite one. The gate
* voltage over the pin voltage at 1.4 GHz gives the attenuator of the code,
* with the gate's own load, and the pin voltage over the current through the
* 10 ohm source half gives the input impedance.
.control
set num_threads=1
op
let leg_a_v = v(xmixer.leg_a)
let leg_c_v = v(xmixer.leg_c)
print leg_a_v leg_c_v
alter vrfdcn acmag=1
alter vrfdcn acphase=180
ac lin 1 1.4e9 1.4e9
let gate_att = (v(xmixer.xcore.gate_p) - v(xmixer.xcore.gate_n)) / (v(rf_p) - v(rf_n))
let gate_att_db = db(gate_att)
let zin = (v(rf_p) - v(rf_n)) / ((v(rf2p) - v(rf_p)) / 10)
let zin_re_ohm = real(zin)
let zin_im_ohm = imag(zin)
print gate_att_db zin_re_ohm zin_im_ohm
.endc
.end
