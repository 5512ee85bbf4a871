* ==============================================================================
* offset.sp : input offset by source with the LO stopped
* ==============================================================================
.param rfcm=1.10 rsource=20

* ------------------------------------------------------------------------------
* DC fixture
* ------------------------------------------------------------------------------
* The mixer is the first instance that holds kit devices, as in the feed
* bench, so a seed draws the same mismatch in both benches.
Vdd     vdd     0       {vdd}
Vrfcm   rfcm    0       {rfcm}
Vinp    rfsp    rfcm    dc 0
Vinn    rfsn    rfcm    dc 0
Rrfp    rfsp    rf_p    {rsource/2}
Rrfn    rfsn    rf_n    {rsource/2}
Rlop    lo_p    0       50
Rlon    lo_n    0       50
Xmixer  vdd 0 rf_p rf_n lo_p lo_n if_p if_n lo_sel test_p test_n 0 0 0  mixer_top
Rload   if_p    if_n    200
.include ../cells/mixer_top.spice

* ------------------------------------------------------------------------------
* Quad held through the test pins
* ------------------------------------------------------------------------------
Vlosel  lo_sel  0       {vdd}
Vtestp  test_p  0       dc {vdd}
Vtestn  test_n  0       dc 0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The switched output is half of POS minus NEG, so load, bleed and buffer
* offsets cancel in it. Source inputs of -1 and +1 mV give its DC gain from
* the pins and, on the line through the two, the null input. At the null the
* gm sides carry equal currents, and the gate and source nets split the null
* by source. Each operating point is its own op, so a failed Newton solve
* voids the run.
.control
set num_threads=1
optran 1 1 1 0 10u 0
let step = 2e-3
let half_step = step / 2
let quarter_step = step / 4

* POS at -1 mV
alter vinp dc = -quarter_step
alter vinn dc = quarter_step
op
let level  = v(vdd)
let input  = v(rf_p) - v(rf_n)
let output = v(if_p) - v(if_n)
let gates  = v(xmixer.xcore.gate_p) - v(xmixer.xcore.gate_n)
set pos_low = $curplot

* NEG at -1 mV
alter vtestp dc = 0
alter vtestn dc = {$pos_low}.level
op
let output = v(if_p) - v(if_n)
set neg_low = $curplot

* NEG at +1 mV
alter vinp dc = quarter_step
alter vinn dc = -quarter_step
op
let output = v(if_p) - v(if_n)
set neg_high = $curplot

* POS at +1 mV
alter vtestp dc = {$pos_low}.level
alter vtestn dc = 0
op
let input  = v(rf_p) - v(rf_n)
let output = v(if_p) - v(if_n)
let gates  = v(xmixer.xcore.gate_p) - v(xmixer.xcore.gate_n)
set pos_high = $curplot

* gain and null
let switched_low  = ({$pos_low}.output - {$neg_low}.output) / 2
let switched_high = ({$pos_high}.output - {$neg_high}.output) / 2
let dc_gain       = (switched_high - switched_low) / ({$pos_high}.input - {$pos_low}.input)
let attenuation   = ({$pos_high}.gates - {$pos_low}.gates) / ({$pos_high}.input - {$pos_low}.input)
let null_input    = {$pos_low}.input - switched_low / dc_gain
let null_source   = -half_step - step * switched_low / (switched_high - switched_low)
let half_null     = null_source / 2
let minus_half    = -half_null
set fit = $curplot

* POS at the null
alter vinp dc = {$fit}.half_null
alter vinn dc = {$fit}.minus_half
op
let output  = v(if_p) - v(if_n)
let gates   = v(xmixer.xcore.gate_p) - v(xmixer.xcore.gate_n)
let gm_pair = v(xmixer.xcore.gate_p) - v(xmixer.xcore.src_p) - v(xmixer.xcore.gate_n) + v(xmixer.xcore.src_n)
let rs      = v(xmixer.xcore.src_p) - v(xmixer.xcore.src_n)
set pos_null = $curplot

* NEG at the null
alter vtestp dc = 0
alter vtestn dc = {$pos_low}.level
op
let output  = v(if_p) - v(if_n)
let gates   = v(xmixer.xcore.gate_p) - v(xmixer.xcore.gate_n)
let gm_pair = v(xmixer.xcore.gate_p) - v(xmixer.xcore.src_p) - v(xmixer.xcore.gate_n) + v(xmixer.xcore.src_n)
let rs      = v(xmixer.xcore.src_p) - v(xmixer.xcore.src_n)
set neg_null = $curplot

* offset by source, referred to the pins
let vos_mv        = 1000 * {$fit}.null_input
let gm_share_mv   = 1000 * ({$pos_null}.gm_pair + {$neg_null}.gm_pair) / 2 / {$fit}.attenuation
let rs_share_mv   = 1000 * ({$pos_null}.rs + {$neg_null}.rs) / 2 / {$fit}.attenuation
let gate_share_mv = vos_mv - 1000 * ({$pos_null}.gates + {$neg_null}.gates) / 2 / {$fit}.attenuation
let null_error_uv = 1e6 * ({$pos_null}.output - {$neg_null}.output) / 2 / {$fit}.dc_gain
let dc_gain       = {$fit}.dc_gain
let attenuation   = {$fit}.attenuation
print vos_mv gm_share_mv rs_share_mv gate_share_mv null_error_uv dc_gain attenuation
.endc
.end
