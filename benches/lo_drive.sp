* ==============================================================================
* lo_drive.sp : LO buffer edges, swing and output resistance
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
* Output resistance probe
* ------------------------------------------------------------------------------
* These sources reach the LOB nets inside mixer_top by their flattened names.
* They carry no DC current and act only in the AC run.
Ioutp   0            xmixer.lob_p  dc 0 ac 1
Ioutn   xmixer.lob_n 0             dc 0 ac 1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The edges, swing and common mode are read at the quad gates over the last
* 13 LO periods of a 1.4 GHz conversion, the output resistance from a
* differential AC current with the LO quiet.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(xmixer.lob_p) v(xmixer.lob_n) v(xmixer.rfcm)
tran 5p 30n 0 5p

* swing and common mode
meas tran lob_high max v(xmixer.lob_p) from=20n to=30n
meas tran lob_low  min v(xmixer.lob_p) from=20n to=30n
let lob_cm = (v(xmixer.lob_p) + v(xmixer.lob_n)) / 2 - v(xmixer.rfcm)
meas tran cm_offset avg lob_cm from=20n to=30n
let swing_mv = 1000 * (lob_high - lob_low)
let cm_offset_mv = 1000 * cm_offset

* edges, 10 to 90% of the swing
let level_10 = lob_low + 0.1 * (lob_high - lob_low)
let level_90 = lob_low + 0.9 * (lob_high - lob_low)
meas tran rise_s trig v(xmixer.lob_p) val=$&level_10 rise=1 td=20n targ v(xmixer.lob_p) val=$&level_90 rise=1 td=20n
meas tran fall_s trig v(xmixer.lob_p) val=$&level_90 fall=1 td=20n targ v(xmixer.lob_p) val=$&level_10 fall=1 td=20n
let rise_ps = 1e12 * rise_s
let fall_ps = 1e12 * fall_s
let edge_ps = (rise_ps + fall_ps) / 2
print lob_high lob_low swing_mv cm_offset_mv rise_ps fall_ps edge_ps

* output resistance per side
alter vrfdcp acmag=0
ac lin 1 10e6 10e6
let rout_ohm = real(v(xmixer.lob_p) - v(xmixer.lob_n)) / 2
print rout_ohm
.endc
.end
