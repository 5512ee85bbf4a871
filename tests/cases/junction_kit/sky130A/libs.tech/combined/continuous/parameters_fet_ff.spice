* junction parameters of corner ff, written for test_well_junctions.py
.param sw_pw_dnw_cj = {0.0005+corner_factor*-0.00025} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param sw_dnw_sub_cj = {1e-4+corner_factor*-0.00005} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
