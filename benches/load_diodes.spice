* ==============================================================================
* load_diodes.spice : input diodes of the four biased blocks
* ==============================================================================
* Each block takes its 50 uA into a diode sized as its own input device. The
* 0 V sources read the currents.
.subckt load_diodes IB_LO IB_CORE IB_IF IB_BANK
Vlo     IB_LO   lo_d    0
Vcore   IB_CORE core_d  0
Vif     IB_IF   if_d    0
Vbank   IB_BANK bank_d  0
XDlo    lo_d    lo_d    0 0  sky130_fd_pr__nfet_01v8     W=4     L=0.5 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ as lo_buffer
XDcore  core_d  core_d  0 0  sky130_fd_pr__nfet_01v8_lvt W=33.75 L=0.5 nf=3 ad=9.7875 as=9.7875 pd=69.24 ps=69.24 $ as mixer_core
XDif    if_d    if_d    0 0  sky130_fd_pr__nfet_01v8_lvt W=5     L=0.5 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ as if_buffer
XDbank  bank_d  bank_d  0 0  sky130_fd_pr__nfet_01v8     W=8     L=2   nf=2 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ as bank_bias
Cwlo    IB_LO   0       15f  $ wire estimate, as in mixer_top
Cwcore  IB_CORE 0       15f  $ wire estimate
Cwif    IB_IF   0       15f  $ wire estimate
Cwbank  IB_BANK 0       15f  $ wire estimate
.ends load_diodes
