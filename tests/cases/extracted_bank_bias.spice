* bank_bias, extracted by Magic
.subckt bank_bias VDD VSS IBIAS LEG_IN_A LEG_IN_B LEG_IN_C LEG_A LEG_B
+ LEG_C
* 10 extracted MOS fingers joined into 7 devices by merge_fingers.py
XF0 VSS VON rsw VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1
+ ad=0.725 as=0.725 pd=6.58 ps=6.58
XF1 a_1310_1200# rsw a_880_410# VDD sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XF2 VSS a_880_410# VON VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XF3 VDD a_n200_1650# VON VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XF4 VSS LEG_IN_A a_3100_200# VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF5 VON LEG_IN_A a_3100_200# VON sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF6 LEG_A a_3100_200# VON VON sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X40 a_n310_1650# rsw VSS sky130_fd_pr__res_high_po_1p41 l=1.64
X41 a_n310_1650# rhalf VSS sky130_fd_pr__res_high_po_0p35 l=50
X42 rhalf VSS VSS sky130_fd_pr__res_high_po_0p35 l=50
X43 VON a_700_900# sky130_fd_pr__cap_mim_m3_1 l=16 w=16
Cw0 VSS rsw 1.21e-15
Cw1 VSS VON 2.04e-14
.ends bank_bias
