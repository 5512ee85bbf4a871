* mixer_core, extracted by Magic
.subckt mixer_core VDD VSS A B G
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=ten l=0.5
.ends mixer_core
