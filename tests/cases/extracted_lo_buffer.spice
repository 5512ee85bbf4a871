* lo_buffer, extracted by Magic
.subckt lo_buffer VDD VSS LO_P LO_N LO_SEL TEST_P TEST_N RFCM IBIAS LOB_P
+ LOB_N
* 117 extracted MOS fingers joined into 6 devices by merge_fingers.py
XF0 VSS IBIAS a_2410_n380# VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1 a_2410_120# cm_sense a_2410_n380# VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 a_2410_n380# RFCM a_2890_120# VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF3 VDD a_2410_120# a_2410_120# VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF4 VDD a_2410_120# a_2890_120# VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF5 VSS a_2890_120# a_n1200_n2400# VSS sky130_fd_pr__nfet_01v8 W=448 L=0.5 nf=112
+ ad=129.92 as=129.92 pd=960.96 ps=960.96
X31 LOB_P cm_sense VSS sky130_fd_pr__res_high_po_0p35 l=19.1
X32 LOB_N cm_sense VSS sky130_fd_pr__res_high_po_0p35 l=19.1
X33 cm_sense VSS VSS sky130_fd_pr__res_high_po_0p35 l=38
Cw0 VSS cm_sense 4.31e-15
Cw1 a_2410_120# cm_sense 2.2e-16
.ends lo_buffer
