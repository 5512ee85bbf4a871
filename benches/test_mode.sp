* ==============================================================================
* test_mode.sp : test-mode square wave with the sequencer acting
* ==============================================================================
.param frf1=1.0e9 arf1=0     frf2=1.42e9 arf2=0
.param flo=0.9e9  alo=0      rfcm=1.10   rfdc=0.04
.param rsource=20 tflip=1.8e-6
.param gain_code=0
.include fixture.spice
.include ../cells/mixer_top.spice

* ------------------------------------------------------------------------------
* Tester
* ------------------------------------------------------------------------------
* 10 MHz clock with 2 ns edges. TEST_EN rises between edges, so the third
* rising edge after it (400 ns) shows the first HOLD step.
Vclk    test_clk 0  pulse(0 {vdd} 0 2n 2n 48n 100n)
Ven     test_en  0  pwl(0 0 130n 0 132n {vdd})

* GAIN holds gain_code, which the decoder must override with code 0 in test mode.
Vgain1  gain1   0  {vdd*floor(gain_code/2)}
Vgain0  gain0   0  {vdd*(gain_code-2*floor(gain_code/2))}

* ------------------------------------------------------------------------------
* Logic block RTL in Icarus, sequencer and gain decoder
* ------------------------------------------------------------------------------
.include logic_block.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* +40 mV in the first series and -40 mV in the second, flipped in the middle
* of the second HOLD. Each plateau is read over its last half.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(lo_sel) v(test_p) v(test_n) v(leg_on_a) v(leg_on_b) v(leg_on_c)
tran 0.5n 2.85u 0 0.5n

* state edges
meas tran lo_sel_on  when v(lo_sel)=0.9 rise=1
meas tran hold1      when v(test_p)=0.9 rise=1
meas tran pos1       when v(test_n)=0.9 fall=1
meas tran neg1       when v(test_p)=0.9 fall=1
meas tran hold2      when v(test_p)=0.9 rise=2
meas tran pos2       when v(test_n)=0.9 fall=2
meas tran neg2       when v(test_p)=0.9 fall=2
meas tran hold3      when v(test_p)=0.9 rise=3
let lengths = vector(6)
let lengths[0] = pos1 - hold1
let lengths[1] = neg1 - pos1
let lengths[2] = hold2 - neg1
let lengths[3] = pos2 - hold2
let lengths[4] = neg2 - pos2
let lengths[5] = hold3 - neg2
let state_min_ns = 1e9 * vecmin(lengths)
let state_max_ns = 1e9 * vecmax(lengths)
let state_errors = 6 * mean(abs(lengths - 400e-9) gt 2e-9)

* plateaus
let ifd = v(if_p) - v(if_n)
let rfd = v(rf_p) - v(rf_n)
let pos1_half = pos1 + 200e-9
let neg1_half = neg1 + 200e-9
let pos2_half = pos2 + 200e-9
let neg2_half = neg2 + 200e-9
meas tran pos1_if  avg ifd from=$&pos1_half to=$&neg1
meas tran neg1_if  avg ifd from=$&neg1_half to=$&hold2
meas tran pos2_if  avg ifd from=$&pos2_half to=$&neg2
meas tran neg2_if  avg ifd from=$&neg2_half to=$&hold3
meas tran plus_in  avg rfd from=$&pos1_half to=$&hold2
meas tran minus_in avg rfd from=$&pos2_half to=$&hold3
let amplitude_plus  = (pos1_if - neg1_if) / 2
let amplitude_minus = (pos2_if - neg2_if) / 2
let gain_db = db((2 / pi) * (amplitude_plus - amplitude_minus) / (plus_in - minus_in))
let input_step_mv = 1000 * (plus_in - minus_in)
meas tran legs_on_max max v(leg_on_a) from=200n to=2.8u
meas tran legs_b_max  max v(leg_on_b) from=200n to=2.8u
meas tran legs_c_max  max v(leg_on_c) from=200n to=2.8u
let legs_on_v = legs_on_max
let legs_on_v = (legs_on_v gt legs_b_max) * legs_on_v + (legs_on_v le legs_b_max) * legs_b_max
let legs_on_v = (legs_on_v gt legs_c_max) * legs_on_v + (legs_on_v le legs_c_max) * legs_c_max
wrdata test_mode_waves.txt ifd v(lo_sel) v(test_p) v(test_n)
print state_min_ns state_max_ns state_errors input_step_mv legs_on_v gain_db
.endc
.end
