* ==============================================================================
* power.sp : supply power of the whole mixer while converting
* ==============================================================================
.param frf1=1.4e9 arf1=0.0803 frf2=1.42e9 arf2=0
.param flo=1.3e9  alo=0.447   rfcm=1.10   rfdc=0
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
* Analysis
* ------------------------------------------------------------------------------
* Averaged over one whole IF period, 13 LO periods.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save vdd#branch v(vdd) v(if_p) v(if_n)
tran 10p 15n 0 10p
let supply_power = -v(vdd) * vdd#branch
let supply_current = -vdd#branch
meas tran power_w avg supply_power from=5n to=15n
meas tran current_a avg supply_current from=5n to=15n
meas tran if_dc_v avg v(if_p) from=5n to=15n
let power_mw = 1000 * power_w
let current_ma = 1000 * current_a
print current_ma power_mw if_dc_v
.endc
.end
