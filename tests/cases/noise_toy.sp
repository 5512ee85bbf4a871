* noise_toy.sp : gate network and flat amplifier with known noise
* ==============================================================================
* The names follow the noise bench's fixture. The leg passes 1.4 GHz but not
* 100 MHz (1 Gohm gives its plates a DC path), and the amplifier is a
* noiseless gain of 10 with its own 1 kohm behind it, so the noise figures
* have a closed form. The poly resistor beside the mixer is a plain 2.2 kohm.
Vdd     vdd        0  1.8
Vrfcm   rfcm       0  0
Vrfdcp  rfdcp      rfcm dc 0 ac 1
Rrfp    rfdcp      rf_p 50
Rrfn    rfcm       rf_n 50
Vlega   leg_on_a   0  1.8
Vlegb   leg_on_b   0  1.8
Vlegc   leg_on_c   0  0
Vcode   code_level 0  2
Xpoly   poly       0  0  toy_res_high_po
Ipoly   0          poly  dc 0 ac 1
Vifn    if_n       0  0
Xmixer  rf_p rf_n if_p toy_mixer

.subckt toy_core RF_P RF_N AMP
Rgp   RF_P   gate_p 75
Rgn   RF_N   gate_n 75
Rshp  gate_p 0      800
Rshn  gate_n 0      800
Clp   gate_p leg_p  2p
Cln   gate_n leg_n  2p
Rleg  leg_p  leg_n  100
Rdcp  leg_p  0      1e9
Rdcn  leg_n  0      1e9
Eamp  AMP    0      gate_p gate_n 10
.ends

.subckt toy_poly A B
rbody A B poly r=1k
.model poly r(kf=1e-25 af=2 ef=1)
.ends

* the kit's res_high_po, its body named as in the kit
.subckt toy_res_high_po R0 R1 B
rbody R0 R1 2.2k
.ends

.subckt toy_ifbuf AMP OUT
Xrp   AMP OUT toy_poly
.ends

.subckt toy_mixer RF_P RF_N IF_P
Xcore  RF_P RF_N amp toy_core
Xifbuf amp IF_P toy_ifbuf
.ends
