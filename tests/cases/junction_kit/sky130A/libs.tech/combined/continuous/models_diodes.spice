* two well junctions of round figures, written for test_well_junctions.py
.subckt  sky130_fd_pr__model__parasitic__diode_ps2dn a c mult=1
+ area=1 perim=1

Dsky130_fd_pr__model__parasitic__diode_ps2dn a c ps2dn_case area = {area} pj = {perim}

.model ps2dn_case d
+ level = 3
+ tlevc = 1
*
+ cj = {sw_dnw_sub_cj*1e-12}
+ mj = 0.5
+ pb = 0.6
+ cjsw = {1e-16*sw_func_dnw_sub_cj}
+ mjsw = 0.5
+ php = 0.6
+ cta = 0
+ ctp = 0
+ tpb = 0
+ tphp = 0
+ tref = 30

.ends sky130_fd_pr__model__parasitic__diode_ps2dn

.subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c mult=1
+ area=1 perim=1

Dsky130_fd_pr__model__parasitic__diode_pw2dn a c pw2dn_case area = {area} pj = {perim}

.model pw2dn_case d
+ level = 3
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.5
+ pb = 0.4
+ cjsw = {0.25e-15}
+ mjsw = 0.5
+ php = 0.4
+ cta = 0
+ ctp = 0
+ tpb = 0
+ tphp = 0

.ends sky130_fd_pr__model__parasitic__diode_pw2dn
