* ==============================================================================
* model_core_held.sp : core with its load nodes held, DC and AC
* ==============================================================================
.include model_core_fixture.spice

XDif    ib_if   ib_if   0 0  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vholdp  hold_p  0       {load_dc}
Vholdn  hold_n  0       {load_dc}
Vamp_p  hold_p  out_p   0
Vamp_n  hold_n  out_n   0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Vamp_p carries the current that the core draws from OUT_P. With LOB_P high
* the RF_P side's current leaves by OUT_N, so the signal current of one side
* is half of I(OUT_N) - I(OUT_P).
.control
set num_threads=1
dc Vrfd -0.5 0.5 0.01
let isig  = (i(vamp_n) - i(vamp_p)) / 2
let rfd   = v(rf_p) - v(rf_n)
let gated = v(xcore.gate_p) - v(xcore.gate_n)
let irf   = (v(rfp_src) - v(rf_p)) / 10
wrdata core_rf_dc.txt rfd gated isig irf
ac dec 40 10meg 3g
let rfd  = v(rf_p) - v(rf_n)
let gmac = (i(vamp_n) - i(vamp_p)) / 2 / rfd
wrdata core_gm_ac.txt gmac
alter Vrfd dc = 0.05
dc Vlod -0.7 0.7 0.005
let isig = (i(vamp_n) - i(vamp_p)) / 2
wrdata core_lo_dc.txt isig
.endc
.end
