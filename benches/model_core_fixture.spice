* ==============================================================================
* model_core_fixture.spice : core biased from the reference, LO held
* ==============================================================================
* The including deck may set load_dc, which holds the load nodes through
* zero-volt ammeters in place of the IF buffer.
.param rfcm=1.10 lo_cm={rfcm + 0.27} lo_held=0.7 rf_held=0

Vdd     vdd     0       {vdd}
Xbias   vdd 0 ib_lo ib_core ib_if ib_bank  bias_ref
XDlo    ib_lo   ib_lo   0 0  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* RF source, 20 ohm differential, swept by Vrfd
* ------------------------------------------------------------------------------
Vrfcm   rfcm_src 0      {rfcm}
Vrfd    rfd_ctl  0      dc {rf_held} ac 1
Erfp    rfp_src rfcm_src rfd_ctl 0  0.5
Erfn    rfn_src rfcm_src rfd_ctl 0 -0.5
Rrfp    rfp_src rf_p    10
Rrfn    rfn_src rf_n    10

* ------------------------------------------------------------------------------
* LO held at the buffer's output common mode, swept by Vlod
* ------------------------------------------------------------------------------
Vlocm   lo_cm_node 0    {lo_cm}
Vlod    lod_ctl 0       dc {lo_held}
Elobp   lob_p   lo_cm_node lod_ctl 0  0.5
Elobn   lob_n   lo_cm_node lod_ctl 0 -0.5

Xcore   vdd 0 rf_p rf_n lob_p lob_n ib_core rfcm out_p out_n 0 0 0  mixer_core
