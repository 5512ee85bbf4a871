* ==============================================================================
* if_buffer.sp : IF buffer alone, gain and IIP3 at 100 MHz
* ==============================================================================

* ------------------------------------------------------------------------------
* Drive from the core's load nodes
* ------------------------------------------------------------------------------
* Each input sits behind the core's load resistor RL (XRL1, XRL2, 500 ohm a
* side, so 1 kohm differential) at the load-node level of the core. The bleed
* sources and the quad, which shunt RL a little, are left out. The levels are
* the operating points of the extracted core with the LO held (fit_core_ac of
* the model bench), and the corner is told from its supply as in the core
* bench.
*
*   corner    load node
*             V
*   ss_cold   1.232
*   tt        1.358
*   ff_hot    1.489
.param corner_index = {vdd < 1.75 ? 0 : (vdd < 1.85 ? 1 : 2)}
.param incm   = {corner_index == 0 ? 1.232 : (corner_index == 1 ? 1.358 : 1.489)}
.param rsrc   = 500
.param f1     = 99e6
.param f2     = 101e6
.param atone  = 0.0788

Vdd     vdd     0       {vdd}
Ibias   vdd     ib      50u

Vcm     cm      0       {incm}
V1p     s1p     cm      sin(0 {atone/2}  {f1})
V1n     s1n     cm      sin(0 {-atone/2} {f1})
V2p     s2p     s1p     sin(0 {atone/2}  {f2})
V2n     s2n     s1n     sin(0 {-atone/2} {f2})
Rsp     s2p     in_p    {rsrc}
Rsn     s2n     in_n    {rsrc}

* ------------------------------------------------------------------------------
* Buffer and pin load
* ------------------------------------------------------------------------------
* The 200 ohm load is differential, across the pins, with 0.3 pF from each
* pin to VSS, as at the IP's pins.
Xdut    vdd 0 in_p in_n ib if_p if_n  if_buffer
Rload   if_p    if_n    200
Cloadp  if_p    0       0.3p
Cloadn  if_n    0       0.3p

.option reltol=1e-4

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Tones of -15 dBm each at the input pins, third-order products at 97 and
* 103 MHz, all on the 1 MHz grid of the last microsecond. Power is each tone's
* differential voltage at IN_P and IN_N in 100 ohm, as in the core bench, and
* the larger third-order product sets the figure. At -20 dBm the IIP3 moves by
* less than 0.1 dB, so the products slope at 3 dB/dB.
.control
set num_threads=1
save v(in_p) v(in_n) v(if_p) v(if_n)
tran 20p 1.05u 0 20p

let ind  = v(in_p) - v(in_n)
let ifd  = v(if_p) - v(if_n)
let ifcm = (v(if_p) + v(if_n)) / 2
set nfreqs=104
set fourgridsize=8192
fourier 1e6 ind ifd ifcm

let in_fund  = (fourier11[1][99] + fourier11[1][101]) / 2
let if_fund  = (fourier12[1][99] + fourier12[1][101]) / 2
let if_im3   = (fourier12[1][97] + fourier12[1][103] + abs(fourier12[1][97] - fourier12[1][103])) / 2
let pin_dbm  = 10 * log10((fourier11[1][99]^2 + fourier11[1][101]^2) / 4 / 100 / 1e-3)
let gain_db  = db(if_fund / in_fund)
let iip3_dbm = pin_dbm + db(if_fund / if_im3) / 2
let if_dc_v  = fourier13[1][0]
print pin_dbm gain_db iip3_dbm if_dc_v
.endc
.end
