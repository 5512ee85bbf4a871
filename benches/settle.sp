* ==============================================================================
* settle.sp : IF settling after a GAIN change during conversion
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
* The IF is read at 100 MHz over whole 10 ns windows: before the change, from
* 100 ns after it, and last, from 150 ns after it.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(if_p) v(if_n) v(leg_on_a) v(leg_on_b) v(leg_on_c)
tran 5p 180n 0 5p
meas tran leg_a_v find v(leg_on_a) at=179n
meas tran leg_b_v find v(leg_on_b) at=179n
meas tran leg_c_v find v(leg_on_c) at=179n
print leg_a_v leg_b_v leg_c_v

* linearize starts a new plot on the 5 ps grid
linearize v(if_p) v(if_n)
let ifd = v(if_p) - v(if_n)
let wif = 2 * pi * 100e6 * time

let before = (time ge 10e-9) * (time lt 20e-9)
let at100 = (time ge 120e-9) * (time lt 130e-9)
let final = (time ge 170e-9) * (time lt 180e-9)
let if_before = sqrt(mean(ifd * cos(wif) * before) ^ 2 + mean(ifd * sin(wif) * before) ^ 2)
let if_at100 = sqrt(mean(ifd * cos(wif) * at100) ^ 2 + mean(ifd * sin(wif) * at100) ^ 2)
let if_final = sqrt(mean(ifd * cos(wif) * final) ^ 2 + mean(ifd * sin(wif) * final) ^ 2)
let change_db = db(if_final / if_before)
let settle_db = db(if_at100 / if_final)
print change_db settle_db
.endc
.end
