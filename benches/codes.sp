* ==============================================================================
* codes.sp : gain step at 1.4 GHz when GAIN changes during conversion
* ==============================================================================
.param frf1=1.4e9 arf1=0.0803 frf2=1.42e9 arf2=0
.param flo=1.3e9  alo=0.447   rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.param code_from=0 code_to=3
.include fixture.spice
.include ../cells/mixer_top.spice

* ------------------------------------------------------------------------------
* GAIN pins and the logic block
* ------------------------------------------------------------------------------
* GAIN holds code_from through the operating point and changes to code_to at
* 20 ns. TEST_EN is low and TEST_CLK stopped, as in normal operation.
.param gain1_from={vdd*floor(code_from/2)} gain0_from={vdd*(code_from-2*floor(code_from/2))}
.param gain1_to={vdd*floor(code_to/2)}     gain0_to={vdd*(code_to-2*floor(code_to/2))}
Vgain1  gain1     0  pwl(0 {gain1_from} 20n {gain1_from} 20.2n {gain1_to})
Vgain0  gain0     0  pwl(0 {gain0_from} 20n {gain0_from} 20.2n {gain0_to})
Vclk    test_clk  0  0
Ven     test_en   0  0

.include logic_block.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The IF and the RF are read at 100 MHz and 1.4 GHz over whole 10 ns windows,
* before the change and from 40 ns after it.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(leg_on_a) v(leg_on_b) v(leg_on_c)
tran 5p 70n 0 5p
meas tran leg_a_v find v(leg_on_a) at=69n
meas tran leg_b_v find v(leg_on_b) at=69n
meas tran leg_c_v find v(leg_on_c) at=69n
print leg_a_v leg_b_v leg_c_v

* linearize starts a new plot on the 5 ps grid
linearize v(if_p) v(if_n) v(rf_p) v(rf_n)
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
let wif = 2 * pi * 100e6 * time
let wrf = 2 * pi * 1.4e9 * time

let before = (time ge 10e-9) * (time lt 20e-9)
let after = (time ge 60e-9) * (time lt 70e-9)
let if_before = sqrt(mean(ifd * cos(wif) * before) ^ 2 + mean(ifd * sin(wif) * before) ^ 2)
let rf_before = sqrt(mean(rfd * cos(wrf) * before) ^ 2 + mean(rfd * sin(wrf) * before) ^ 2)
let if_after = sqrt(mean(ifd * cos(wif) * after) ^ 2 + mean(ifd * sin(wif) * after) ^ 2)
let rf_after = sqrt(mean(rfd * cos(wrf) * after) ^ 2 + mean(rfd * sin(wrf) * after) ^ 2)
let gain_from_db = db(if_before / rf_before)
let gain_to_db = db(if_after / rf_after)
let step_db = gain_to_db - gain_from_db
print gain_from_db gain_to_db step_db
.endc
.end
