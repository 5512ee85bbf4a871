* ==============================================================================
* load_diodes.spice : input diodes of the three biased blocks
* ==============================================================================
* Each block takes its 50 uA into an nfet_01v8_lvt diode of W 5 L 0.5. The
* 0 V sources read the currents.
.subckt load_diodes IB_LO IB_CORE IB_IF
Vlo     IB_LO   lo_d    0
Vcore   IB_CORE core_d  0
Vif     IB_IF   if_d    0
XDlo    lo_d    lo_d    0 0  sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDcore  core_d  core_d  0 0  sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDif    if_d    if_d    0 0  sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cwlo    IB_LO   0       15f
Cwcore  IB_CORE 0       15f
Cwif    IB_IF   0       15f
.ends load_diodes
