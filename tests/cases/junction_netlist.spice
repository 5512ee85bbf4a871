* extracted netlist of two isolated wells, written for test_well_junctions.py
.subckt wells VDD VSS IF_P IF_N G
X0 VDD G IF_P IF_P sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=0.35
X1 VDD G IF_N IF_N sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=10 l=0.35
C0 IF_P VDD 4f
C1 VDD IF_P 6e-15
C2 IF_N VDD 60f
C3 VDD VSS 40f
C4 IF_P VSS 2f
.ends wells
