* global functions of the case library, written for test_well_junctions.py
.param
+ sw_func_dnw_sub_cj = {sw_dnw_sub_cj/1e-4}
