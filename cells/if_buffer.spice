* ==============================================================================
* if_buffer.spice : IF source-follower buffer with input RC pole
* ==============================================================================

.subckt if_buffer VDD VSS IN_P IN_N IBIAS IF_P IF_N

* ------------------------------------------------------------------------------
* Input RC, second IF pole
* ------------------------------------------------------------------------------
* A large R with a small capacitor keeps this pole near 550 MHz while loading
* the core nodes less, so the two IF poles sit closer together. The follower
* gate adds about 0.2 pF to each MIM capacitor.
XRP  IN_P   gate_p VSS   sky130_fd_pr__res_high_po   w=5.73 l=13.5                                                $ about 840 ohm
XRN  IN_N   gate_n VSS   sky130_fd_pr__res_high_po   w=5.73 l=13.5                                                $ about 840 ohm
XCP  gate_p VSS          sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                   $ 35 fF, about 0.23 pF with the gate
XCN  gate_n VSS          sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                   $ 35 fF, about 0.23 pF with the gate

* ------------------------------------------------------------------------------
* Source followers
* ------------------------------------------------------------------------------
XMFP VDD    gate_p IF_P  VSS sky130_fd_pr__nfet_01v8_lvt W=300 L=0.35 nf=30 ad=87    as=87    pd=617.4  ps=617.4  $ gm 46 mS at 4.5 mA, output 0.6 V
XMFN VDD    gate_n IF_N  VSS sky130_fd_pr__nfet_01v8_lvt W=300 L=0.35 nf=30 ad=87    as=87    pd=617.4  ps=617.4  $ matches XMFP

* ------------------------------------------------------------------------------
* Current sinks
* ------------------------------------------------------------------------------
* The wide sinks run about 5% above their finger ratio, so 86 fingers are used
* for 4.5 mA rather than 90.
XMB  IBIAS  IBIAS  VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=5   L=0.5  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 50 uA input diode, 5 um finger
XMSP IF_P   IBIAS  VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=430 L=0.5  nf=86 ad=124.7 as=124.7 pd=909.88 ps=909.88 $ 4.5 mA, Vdsat near 0.17 V
XMSN IF_N   IBIAS  VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=430 L=0.5  nf=86 ad=124.7 as=124.7 pd=909.88 ps=909.88 $ matches XMSP

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw1  gate_p VSS    10f                                                                                                $ wire estimate
Cw2  gate_n VSS    10f                                                                                                $ wire estimate
Cw3  IBIAS  VSS    20f                                                                                                $ wire estimate

.ends if_buffer
