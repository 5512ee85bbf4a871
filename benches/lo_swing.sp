* ==============================================================================
* lo_swing.sp : LO buffer alone, swing at the quad gates at 1.7 GHz
* ==============================================================================
.include ../build/extracted/mixer_core.merged.spice
.include ../build/extracted/if_buffer.wells.spice
.include ../cells/bias_ref.spice

.param flo=1.7e9 alo=0.447 rfcm=1.10

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Ilo     vdd     ib_lo   50u
Vrfcm   rfcm    0       {rfcm}

* ------------------------------------------------------------------------------
* LO source, 100 ohm differential, 0 dBm
* ------------------------------------------------------------------------------
Vlop    lop     0       sin(0 {alo} {flo})
Vlon    lon     0       sin(0 {-alo} {flo})
Rlop    lop     lo_p    50
Rlon    lon     lo_n    50

* ------------------------------------------------------------------------------
* LO buffer in LO mode
* ------------------------------------------------------------------------------
Xlobuf  vdd 0 lo_p lo_n 0 0 0 rfcm ib_lo lob_p lob_n  lo_buffer

* ------------------------------------------------------------------------------
* Load: the extracted core at its operating point
* ------------------------------------------------------------------------------
* The core is biased by the reference and loaded by the IF buffer, so that the
* quad's sources and drains sit where they do in the whole circuit. The
* reference's LO output feeds a copy of the LO buffer's input diode.
Xbias   vdd 0 ib_spare ib_core ib_if ib_bank  bias_ref
XDlo    ib_spare ib_spare 0 0  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rrfp    rfcm    rf_p    10
Rrfn    rfcm    rf_n    10
Xcore   vdd 0 rf_p rf_n lob_p lob_n ib_core rfcm out_p out_n 0 0 0  mixer_core
Xifbuf  vdd 0 out_p out_n ib_if if_p if_n  if_buffer
Rload   if_p    if_n    200
Cloadp  if_p    0       0.3p
Cloadn  if_n    0       0.3p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Figures are read over the last 17 LO periods (14 to 24 ns), after the
* output common-mode loop has settled. The differential swing lob_swing_mv is
* the peak-to-peak of v(lob_p) - v(lob_n) there. Edges are 10 to 90% of the
* LOB_P swing.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(lob_p) v(lob_n) v(rfcm)
tran 2p 24n 0 2p

let lob_diff = v(lob_p) - v(lob_n)
let lob_cm   = (v(lob_p) + v(lob_n)) / 2 - v(rfcm)
meas tran diff_high max lob_diff  from=14n to=24n
meas tran diff_low  min lob_diff  from=14n to=24n
meas tran p_high    max v(lob_p)  from=14n to=24n
meas tran p_low     min v(lob_p)  from=14n to=24n
meas tran n_high    max v(lob_n)  from=14n to=24n
meas tran n_low     min v(lob_n)  from=14n to=24n
meas tran cm_mean   avg lob_cm    from=14n to=24n
meas tran cm_early  avg lob_cm    from=8n  to=14n

let level_10 = p_low + 0.1 * (p_high - p_low)
let level_90 = p_low + 0.9 * (p_high - p_low)
meas tran rise_start when v(lob_p)=$&level_10 rise=1 td=14n
meas tran rise_end   when v(lob_p)=$&level_90 rise=1 td=$&rise_start
meas tran fall_start when v(lob_p)=$&level_90 fall=1 td=14n
meas tran fall_end   when v(lob_p)=$&level_10 fall=1 td=$&fall_start

let lob_swing_mv   = 1000 * (diff_high - diff_low)
let swing_p_mv     = 1000 * (p_high - p_low)
let swing_n_mv     = 1000 * (n_high - n_low)
let cm_above_mv    = 1000 * cm_mean
let cm_drift_mv    = 1000 * (cm_mean - cm_early)
let rise_ps        = 1e12 * (rise_end - rise_start)
let fall_ps        = 1e12 * (fall_end - fall_start)
print lob_swing_mv swing_p_mv swing_n_mv cm_above_mv cm_drift_mv rise_ps fall_ps
.endc
.end
