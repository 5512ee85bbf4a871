* cmloop_two_pole.sp : synthetic two-pole loop, gain 50, poles 1 and 50 MHz
.param probe_v=0 probe_i=0

* ------------------------------------------------------------------------------
* Sense stage, gain +10, pole 1 MHz
* ------------------------------------------------------------------------------
.subckt sense_amp out in
Rin     in      0       1k
Gsense  0       out     in      0       10m
Rsense  out     0       1k
Csense  out     0       159.155p
.ends sense_amp

* ------------------------------------------------------------------------------
* Loop, driver gain -5 into 500 ohm, pole 50 MHz
* ------------------------------------------------------------------------------
XMAMPS  first   loop    sense_amp
Gdrive  loop    0       first   0       10m
Rdrive  loop    0       1k
Cdrive  loop    0       6.3662p
