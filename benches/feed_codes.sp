* ==============================================================================
* feed_codes.sp : LO feedthrough with GAIN at a code and the RF raised
* ==============================================================================
.param code=3
.param frf1=1.0e9 arf1={0.0803*pow(10,0.15*code)} frf2=1.42e9 arf2=0
.param flo=0.9e9  alo=0.447   rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.include fixture.spice
.include ../cells/mixer_top.spice

* The RF rises 3 dB with each step of the code (-6 dBm in code 3).
.include logic_static.spice

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The LO at 0.9 GHz is filtered least by the two IF poles. Each run is one
* mismatch sample.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(if_p) v(if_n)
tran 5p 20n 0 5p
let ifd = v(if_p) - v(if_n)
set nfreqs=10
set fourgridsize=2048
fourier 100e6 ifd
let lo_if_dbc = db(fourier11[1][9] / fourier11[1][1])
print lo_if_dbc
.endc
.end
