* ==============================================================================
* model_core_ac.sp : core and IF buffer, LO held, AC from the RF pins
* ==============================================================================
.include model_core_fixture.spice

Xifbuf  vdd 0 out_p out_n ib_if if_p if_n  if_buffer
Rload   if_p    if_n    200
Cloadp  if_p    0       0.3p
Cloadn  if_n    0       0.3p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The operating point gives the load-node level that the held-output deck
* reproduces. The AC run from 10 MHz to 3 GHz carries the IF ladder's fit.
.control
set num_threads=1
op
let load_dc = (v(out_p) + v(out_n)) / 2
let if_dc   = (v(if_p) + v(if_n)) / 2
print load_dc if_dc
ac dec 40 10meg 3g
let rfd   = v(rf_p) - v(rf_n)
let loadd = (v(out_p) - v(out_n)) / rfd
let ifd   = (v(if_p) - v(if_n)) / rfd
wrdata core_ac.txt loadd ifd
.endc
.end
