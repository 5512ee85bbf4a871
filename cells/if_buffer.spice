* ==============================================================================
* if_buffer.spice : IF source followers with Sallen-Key input
* ==============================================================================

.subckt if_buffer VDD VSS IN_P IN_N IBIAS IF_P IF_N

* ------------------------------------------------------------------------------
* Input filter, second-order IF low-pass
* ------------------------------------------------------------------------------
* The load node, R and the gate capacitance form a unity-gain Sallen-Key
* section with the follower. CK feeds the follower output back to the load
* node, so it loads that node by only (1 - a) of its value at the IF, where the
* gate follows, and by all of it at the LO and the sum products, where the
* gate does not. The notch that CK's feed-forward makes moves with the corner.
* The MIMs at the gates buy 1 dB of LO rejection at ff_hot for 0.2 dB of droop
* at IF 200 MHz at ss_cold.
XRP  IN_P   gate_p VSS   sky130_fd_pr__res_high_po   w=5.73 l=13.5                                                $ about 840 ohm
XRN  IN_N   gate_n VSS   sky130_fd_pr__res_high_po   w=5.73 l=13.5                                                $ about 840 ohm
XCP  gate_p VSS          sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                   $ 35 fF, about 0.15 pF with the gate
XCN  gate_n VSS          sky130_fd_pr__cap_mim_m3_1  w=4    l=4                                                   $ 35 fF, about 0.15 pF with the gate
XCKP IN_P   IF_P         sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4                                                $ CK, 1.0 pF, 15 dB more LO rejection at 0.9 GHz
XCKN IN_N   IF_N         sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4                                                $ CK, 1.0 pF

* ------------------------------------------------------------------------------
* Source followers
* ------------------------------------------------------------------------------
* Each follower sits in its own p-well over deep n-well with its body on its
* source, which removes the body effect (gain 0.80 rather than 0.72) and its
* distortion. The well junctions are left to the extracted netlist, where
* tools/well_junctions.py adds what Magic misses of the kit's pw2dn and ps2dn
* figures.
XMFP VDD    gate_p IF_P  IF_P sky130_fd_pr__nfet_01v8_lvt W=300 L=0.35 nf=30 ad=87    as=87    pd=617.4  ps=617.4  $ gm 46 mS at 4.5 mA, output 0.6 V
XMFN VDD    gate_n IF_N  IF_N sky130_fd_pr__nfet_01v8_lvt W=300 L=0.35 nf=30 ad=87    as=87    pd=617.4  ps=617.4  $ matches XMFP

* ------------------------------------------------------------------------------
* Current sinks
* ------------------------------------------------------------------------------
* The wide sinks run about 5% above their finger ratio, so 86 fingers are used
* for 4.5 mA rather than 90. The layout script reads W, L and nf of both sinks
* from the XMSP line, so its fields must stay in this form.
XMB  IBIAS  IBIAS  VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=5   L=0.5  nf=1  ad=1.45  as=1.45  pd=10.58  ps=10.58  $ 50 uA input diode, 5 um finger
XMSP IF_P   IBIAS  VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=430 L=0.5  nf=86 ad=124.7 as=124.7 pd=909.88 ps=909.88 $ 4.5 mA, Vdsat near 0.17 V
XMSN IF_N   IBIAS  VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=430 L=0.5  nf=86 ad=124.7 as=124.7 pd=909.88 ps=909.88 $ matches XMSP

.ends if_buffer
