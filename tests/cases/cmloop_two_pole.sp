* cmloop_two_pole.sp : synthetic two-pole loop, gain 50, poles 1 and 50 MHz
.param probe_v=0 probe_i=0

* ------------------------------------------------------------------------------
* Sense stage, gain +10, pole 1 MHz
* ------------------------------------------------------------------------------
* Four terminals and the name of the kit's nfet, so that the bench's probe
* takes it for the amplifier's input device and finds it by its gate.
.subckt nfet_01v8 d g s b
Rin     g       s       1k
Gsense  s       d       g       s       10m
Rsense  d       s       1k
Csense  d       s       159.155p
.ends nfet_01v8

* ------------------------------------------------------------------------------
* Loop, driver gain -5 into 500 ohm, pole 50 MHz
* ------------------------------------------------------------------------------
.subckt lo_buffer VSS
X0      first     cm_sense  VSS  VSS  nfet_01v8
Gdrive  cm_sense  VSS       first     VSS  10m
Rdrive  cm_sense  VSS       1k
Cdrive  cm_sense  VSS       6.3662p
.ends lo_buffer

Xlobuf  0  lo_buffer
