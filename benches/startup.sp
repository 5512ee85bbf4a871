* ==============================================================================
* startup.sp : three starts of the bias reference into its loads
* ==============================================================================
.include load_diodes.spice

* ------------------------------------------------------------------------------
* Three copies, one for each start
* ------------------------------------------------------------------------------
* Copy a ramps over 1 us, copy b over 1 ms, and copy c starts at full VDD from
* all nodes at 0 V (uic).
Vdda    vdda    0  pwl(0 0 1u {vdd})
Vddb    vddb    0  pwl(0 0 1m {vdd})
Vddc    vddc    0  {vdd}
Xrefa   vdda 0 lo_a core_a if_a bank_a  bias_ref
Xrefb   vddb 0 lo_b core_b if_b bank_b  bias_ref
Xrefc   vddc 0 lo_c core_c if_c bank_c  bias_ref
Xloada  lo_a core_a if_a bank_a  load_diodes
Xloadb  lo_b core_b if_b bank_b  load_diodes
Xloadc  lo_c core_c if_c bank_c  load_diodes

* working state of copy c for the operating point
.nodeset v(xrefc.nbias)=0.55 v(xrefc.pbias)=1.1 v(xrefc.vref)=0.6 v(xrefc.vdrive)=1.3

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
set num_threads=1
optran 1 1 1 0 10u 0

* working current of copy c, which must have found the working state
op
let working_lo = v.xloadc.vlo#branch
let working_core = v.xloadc.vcore#branch
let working_if = v.xloadc.vif#branch
let working_bank = v.xloadc.vbank#branch
let lowest = (working_lo + working_core - abs(working_lo - working_core)) / 2
let lowest = (lowest + working_if - abs(lowest - working_if)) / 2
let working_ua = 1e6 * (lowest + working_bank - abs(lowest - working_bank)) / 2
let lo_ua = 1e6 * working_lo
let core_ua = 1e6 * working_core
let if_ua = 1e6 * working_if
let bank_ua = 1e6 * working_bank
print working_ua lo_ua core_ua if_ua bank_ua
set work_lo = "$&working_lo"
set work_core = "$&working_core"
set work_if = "$&working_if"
set work_bank = "$&working_bank"
set work_ua = "$&working_ua"

* starts, 1 ms and 20 us more
tran 5n 1.02m 0 20n uic
let run_us = 1e6 * (time[length(time) - 1])
let late_a = time * ((abs(v.xloada.vlo#branch - $work_lo) gt 0.05 * $work_lo) + (abs(v.xloada.vcore#branch - $work_core) gt 0.05 * $work_core) + (abs(v.xloada.vif#branch - $work_if) gt 0.05 * $work_if) + (abs(v.xloada.vbank#branch - $work_bank) gt 0.05 * $work_bank) gt 0)
let late_b = time * ((abs(v.xloadb.vlo#branch - $work_lo) gt 0.05 * $work_lo) + (abs(v.xloadb.vcore#branch - $work_core) gt 0.05 * $work_core) + (abs(v.xloadb.vif#branch - $work_if) gt 0.05 * $work_if) + (abs(v.xloadb.vbank#branch - $work_bank) gt 0.05 * $work_bank) gt 0)
let late_c = time * ((abs(v.xloadc.vlo#branch - $work_lo) gt 0.05 * $work_lo) + (abs(v.xloadc.vcore#branch - $work_core) gt 0.05 * $work_core) + (abs(v.xloadc.vif#branch - $work_if) gt 0.05 * $work_if) + (abs(v.xloadc.vbank#branch - $work_bank) gt 0.05 * $work_bank) gt 0)
let settle_ramp_us_us = 1e6 * vecmax(late_a) - 1
let settle_ramp_ms_us = 1e6 * vecmax(late_b) - 1000
let settle_full_us = 1e6 * vecmax(late_c)
let settle_ramp_us_us = (settle_ramp_us_us gt 0) * settle_ramp_us_us
let settle_ramp_ms_us = (settle_ramp_ms_us gt 0) * settle_ramp_ms_us
let worst = (settle_ramp_us_us + settle_ramp_ms_us + abs(settle_ramp_us_us - settle_ramp_ms_us)) / 2
let settle_us = (worst + settle_full_us + abs(worst - settle_full_us)) / 2

* a reference that missed its working state, or never left zero, gets the run length
if $work_ua < 25
  let settle_us = run_us
end
print settle_ramp_us_us settle_ramp_ms_us settle_full_us settle_us
.endc
.end
