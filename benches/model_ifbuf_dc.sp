* ==============================================================================
* model_ifbuf_dc.sp : IF buffer transfer into two loads
* ==============================================================================
Vdd     vdd     0       {vdd}
Xbias1  vdd 0 ib_lo1 ib_core1 ib_if1 ib_bank1  bias_ref
Xbias2  vdd 0 ib_lo2 ib_core2 ib_if2 ib_bank2  bias_ref
XDlo1   ib_lo1   ib_lo1   0 0  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDlo2   ib_lo2   ib_lo2   0 0  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDco1   ib_core1 ib_core1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDco2   ib_core2 ib_core2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Input at the load nodes' level, swept by Vind
* ------------------------------------------------------------------------------
Vincm   in_cm   0       {load_dc}
Vind    ind_ctl 0       0
Einp    in_p    in_cm   ind_ctl 0  0.5
Einn    in_n    in_cm   ind_ctl 0 -0.5

X200    vdd 0 in_p in_n ib_if1 o200_p o200_n  if_buffer
X400    vdd 0 in_p in_n ib_if2 o400_p o400_n  if_buffer
R200    o200_p  o200_n  200
R400    o400_p  o400_n  400

.control
set num_threads=1
dc Vind -0.8 0.8 0.01
let vin  = v(in_p) - v(in_n)
let v200 = v(o200_p) - v(o200_n)
let v400 = v(o400_p) - v(o400_n)
let cm200 = (v(o200_p) + v(o200_n)) / 2
wrdata ifbuf_dc.txt vin v200 v400 cm200
.endc
.end
