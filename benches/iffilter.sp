* ==============================================================================
* iffilter.sp : IF path response with the quad held
* ==============================================================================
.param frf1=1.4e9 arf1=0     frf2=1.42e9 arf2=0
.param flo=1.3e9  alo=0      rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.include fixture.spice
.include ../cells/mixer_top.spice

* ------------------------------------------------------------------------------
* Quad held in POS, current into the load nodes
* ------------------------------------------------------------------------------
* The differential AC current stands in for the quad's output, so the
* response from it to the IF pins is the filter that the IF and the LO
* feedthrough see, both IF poles and the follower included.
Vlosel  lo_sel  0  {vdd}
Vtestp  test_p  0  {vdd}
Vtestn  test_n  0  0
Vlega   leg_on_a 0  0
Vlegb   leg_on_b 0  0
Vlegc   leg_on_c 0  0
Iinjp   0  xmixer.out_p  dc 0 ac 0.5
Iinjn   0  xmixer.out_n  dc 0 ac -0.5

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Each figure is in dB against the response at 1 MHz; reject_900m_db is the
* LO at 0.9 GHz against the IF at 100 MHz.
.control
set num_threads=1
optran 1 1 1 0 10u 0
ac dec 100 1e6 3e9
let ifd  = v(if_p) - v(if_n)
let load = v(xmixer.out_p) - v(xmixer.out_n)
meas ac low     find vdb(ifd)  at=1e6
meas ac at50m   find vdb(ifd)  at=50e6
meas ac at100m  find vdb(ifd)  at=100e6
meas ac at200m  find vdb(ifd)  at=200e6
meas ac at900m  find vdb(ifd)  at=900e6
meas ac at1g7   find vdb(ifd)  at=1.7e9
meas ac at2g7   find vdb(ifd)  at=2.7e9
meas ac load1m  find vdb(load) at=1e6
meas ac load100 find vdb(load) at=100e6
let transimpedance_ohm = 10^(low / 20)
let follower_gain = 10^((low - load1m) / 20)
let loss_50m_db  = at50m - low
let loss_100m_db = at100m - low
let loss_200m_db = at200m - low
let load_100m_db = load100 - load1m
let reject_900m_db = at900m - at100m
let reject_1g7_db  = at1g7 - at100m
let reject_2g7_db  = at2g7 - at100m
print transimpedance_ohm follower_gain loss_50m_db loss_100m_db loss_200m_db load_100m_db reject_900m_db reject_1g7_db reject_2g7_db
.endc
.end
