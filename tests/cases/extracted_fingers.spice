* mixer_core, extracted by Magic
.subckt mixer_core VDD VSS A B G
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=8 as=5 ps=12 w=10 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=7 pd=14 as=11 ps=20 w=10 l=0.5
X3 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1k pd=1 as=1 ps=1 w=10 l=0.35
X4 A B sky130_fd_pr__res_high_po_5p73 l=2.24
Cw0 A VSS 2.5e-15
.ends mixer_core
