* ==============================================================================
* core.sp : core alone, two-tone IIP3 at its load nodes
* ==============================================================================
.include ../cells/bias_ref.spice

* ------------------------------------------------------------------------------
* LO buffer figures at the quad gates
* ------------------------------------------------------------------------------
* Measured by `signoff sim signoff/mixer.toml lodrive --corner C` on the whole
* circuit with the drawn LO buffer and core, both extracted (swing peak to
* peak per side, edges 10 to 90%, output resistance per side with the LO
* quiet, common mode as the mean above RFCM). They move too much over the
* corners for one set, so the corner is told from its supply (1.71, 1.80 or
* 1.89 V).
*
*   corner    rise    fall    swing    Rout    CM above RFCM
*             ps      ps      mV       ohm     mV
*   ss_cold   169.7   158.4   533.5    90.6    279.9
*   tt        150.9   143.0   685.9    78.5    273.3
*   ff_hot    137.4   137.7   832.5    64.1    266.5
*
* The source ramps and swing below are set so that the gates, behind lo_rout,
* show the measured figures (printed as lob_rise_ps, lob_fall_ps and
* lob_swing_mv, within 8 ps and 1% of the table). The kickback of the quad
* adds about 2% to the swing.
.param corner_index = {vdd < 1.75 ? 0 : (vdd < 1.85 ? 1 : 2)}
.param lo_rout   = {corner_index == 0 ? 90.6   : (corner_index == 1 ? 78.5   : 64.1)}
.param lo_offset = {corner_index == 0 ? 0.2799 : (corner_index == 1 ? 0.2733 : 0.2665)}
.param lo_swing  = {corner_index == 0 ? 0.5212 : (corner_index == 1 ? 0.6695 : 0.8110)}
.param lo_rise   = {corner_index == 0 ? 151p   : (corner_index == 1 ? 138p   : 138p)}
.param lo_fall   = {corner_index == 0 ? 58p    : (corner_index == 1 ? 84p    : 114p)}

.param flo=1.3e9 frf1=1.38e9 frf2=1.42e9 arf=0.0803 rfcm=1.10
.param lo_period = {1 / flo}
.param lo_width  = {lo_period / 2 - (lo_rise + lo_fall) / 2}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The reference itself biases the core, because its current follows the
* corner (35 uA at ss_cold, 75 uA at ff_hot). A fixed 50 uA read the core's
* IIP3 1.4 dB high at ss_cold. Its LO output feeds a copy of the LO buffer's
* input diode.
Vdd     vdd     0       {vdd}
Xbias   vdd 0 ib_lo ib_core ib_if ib_bank  bias_ref
XDlo    ib_lo   ib_lo   0 0  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* RF source, 20 ohm differential, two tones
* ------------------------------------------------------------------------------
Vrfcm   rfcm_src 0      {rfcm}
Vrf1p   rf1p    rfcm_src sin(0 {arf/2}  {frf1})
Vrf1n   rf1n    rfcm_src sin(0 {-arf/2} {frf1})
Vrf2p   rf2p    rf1p    sin(0 {arf/2}  {frf2})
Vrf2n   rf2n    rf1n    sin(0 {-arf/2} {frf2})
Rrfp    rf2p    rf_p    10
Rrfn    rf2n    rf_n    10

* ------------------------------------------------------------------------------
* LO source, following RFCM
* ------------------------------------------------------------------------------
* The LO buffer's loop crosses unity near 30 MHz, so the level follows RFCM
* through a 30 MHz pole rather than at once.
Esense  cm_raw  0       rfcm    0       1
Rcm     cm_raw  cm_slow 1k
Ccm     cm_slow 0       5.3p
Elevel  lo_mid  0       cm_slow 0       1
Voffset lo_cm   lo_mid  {lo_offset}
Vlop    lop     lo_cm   pulse({-lo_swing/2} {lo_swing/2} 0                {lo_rise} {lo_fall} {lo_width} {lo_period})
Vlon    lon     lo_cm   pulse({-lo_swing/2} {lo_swing/2} {lo_period / 2}  {lo_rise} {lo_fall} {lo_width} {lo_period})
Rlop    lop     lob_p   {lo_rout}
Rlon    lon     lob_n   {lo_rout}

* ------------------------------------------------------------------------------
* Core and its next stage
* ------------------------------------------------------------------------------
Xcore   vdd 0 rf_p rf_n lob_p lob_n ib_core rfcm out_p out_n 0 0 0  mixer_core
Xifbuf  vdd 0 out_p out_n ib_if if_p if_n                     if_buffer
Rload   if_p    if_n    200
Cloadp  if_p    0       0.3p
Cloadn  if_n    0       0.3p

* wire estimates, as in mixer_top
Cwlobp  lob_p   0       20f
Cwlobn  lob_n   0       20f
Cwoutp  out_p   0       10f
Cwoutn  out_n   0       10f
Cwrfcm  rfcm    0       5f
Cwibco  ib_core 0       15f
Cwiblo  ib_lo   0       15f
Cwibif  ib_if   0       15f
Csense  rfcm    0       7f   $ LO buffer's sense gate on RFCM

.option reltol=1e-4

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* IF tones at 80 and 120 MHz, third-order products at 40 and 160 MHz, all on
* the 20 MHz grid of the last 50 ns. Input power is each tone's pin voltage
* in 100 ohm, and the larger third-order product sets the figure.
.control
set num_threads=1
optran 1 1 1 0 10u 0
save v(out_p) v(out_n) v(if_p) v(if_n) v(rf_p) v(rf_n) v(lob_p) v(lob_n) v(rfcm)
tran 5p 70n 0 5p

let cored = v(out_p) - v(out_n)
let ifd   = v(if_p) - v(if_n)
let rfd   = v(rf_p) - v(rf_n)
set nfreqs=72
set fourgridsize=4096
fourier 20e6 cored ifd rfd

let pin_dbm   = 10 * log10((fourier13[1][69]^2 + fourier13[1][71]^2) / 4 / 100 / 1e-3)
let core_fund = (fourier11[1][4] + fourier11[1][6]) / 2
let core_im3  = (fourier11[1][2] + fourier11[1][8] + abs(fourier11[1][2] - fourier11[1][8])) / 2
let if_fund   = (fourier12[1][4] + fourier12[1][6]) / 2
let if_im3    = (fourier12[1][2] + fourier12[1][8] + abs(fourier12[1][2] - fourier12[1][8])) / 2
let iip3_dbm    = pin_dbm + db(core_fund / core_im3) / 2
let iip3_if_dbm = pin_dbm + db(if_fund / if_im3) / 2

* LO drive reached at the quad gates
meas tran lob_high max v(lob_p) from=60n to=70n
meas tran lob_low  min v(lob_p) from=60n to=70n
let level_10 = lob_low + 0.1 * (lob_high - lob_low)
let level_90 = lob_low + 0.9 * (lob_high - lob_low)
meas tran rise_s trig v(lob_p) val=$&level_10 rise=1 td=60n targ v(lob_p) val=$&level_90 rise=1 td=60n
meas tran fall_s trig v(lob_p) val=$&level_90 fall=1 td=60n targ v(lob_p) val=$&level_10 fall=1 td=60n
let lob_rise_ps  = 1e12 * rise_s
let lob_fall_ps  = 1e12 * fall_s
let lob_swing_mv = 1000 * (lob_high - lob_low)
let lob_cm = (v(lob_p) + v(lob_n)) / 2 - v(rfcm)
meas tran cm_offset avg lob_cm from=60n to=70n
let lob_offset_mv = 1000 * cm_offset
print pin_dbm iip3_dbm iip3_if_dbm lob_rise_ps lob_fall_ps lob_swing_mv lob_offset_mv
.endc
.end
