* ==============================================================================
* p1db.sp : input 1 dB compression point at 1.4 GHz
* ==============================================================================
.param frf1=1.4e9 arf1=0.0803 frf2=1.42e9 arf2=0
.param flo=1.3e9  alo=0.447   rfcm=1.10   rfdc=0
.param rsource=20 tflip=1
.include fixture.spice
.include ../cells/mixer_top.spice

Vlosel  lo_sel  0  0
Vtestp  test_p  0  0
Vtestn  test_n  0  0
Vlega   leg_on_a 0  0
Vlegb   leg_on_b 0  0
Vlegc   leg_on_c 0  0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Source levels are in dBm, with arf1 = 0.0803 V at -15 dBm. The first run at
* -25 dBm sets the small-signal gain, the next two check that -10 and +6 dBm
* bracket 1 dB of compression, and six halvings leave 0.25 dB, across which
* the compression is interpolated against the power at the pins (the tone's
* pin voltage in 100 ohm). An unbracketed point leaves p1db_dbm undefined,
* so its print is an error.
* Each reset starts a new plot and a new fourier call, so the results are
* kept in vectors of the constant plot.
.control
set num_threads=1
optran 1 1 1 0 10u 0
set nfreqs=16
set fourgridsize=2048
save v(if_p) v(if_n) v(rf_p) v(rf_n)

let small_dbm  = -25
let low_dbm    = -10
let high_dbm   = 6
let halvings   = 6
let runs       = halvings + 3
let pins_dbm   = vector(runs) * 0
let gains_db   = vector(runs) * 0
let level      = small_dbm
let low_run    = 1
let high_run   = 2
let bracketed  = 1
let run        = 0

* one transient per level
repeat $&runs
  if run = 0
    let level = small_dbm
  else
    if run = 1
      let level = low_dbm
    else
      if run = 2
        let level = high_dbm
      else
        let level = (low_dbm + high_dbm) / 2
      end
    end
  end
  let amplitude = 0.0803 * 10 ^ ((level + 15) / 20)
  alterparam arf1 = $&amplitude
  reset
  tran 5p 30n 0 5p

  let ifd = v(if_p) - v(if_n)
  let rfd = v(rf_p) - v(rf_n)
  fourier 100e6 ifd rfd
  let call = run + 1
  set if_spectrum = fourier{$&call}1
  set rf_spectrum = fourier{$&call}2
  let if_amplitude = $if_spectrum
  let rf_amplitude = $rf_spectrum
  let pins_dbm[run]   = 10 * log10(rf_amplitude[1][14] ^ 2 / 2 / 100 / 1e-3)
  let gains_db[run]   = db(if_amplitude[1][1] / rf_amplitude[1][14])
  let pin_level       = pins_dbm[run]
  let compression     = gains_db[0] - gains_db[run]
  echo level $&level dBm: $&pin_level dBm at the pins and $&compression dB of compression

  * bracket
  if run = 1
    if compression >= 1
      echo p1db: $&compression dB of compression already at the lowest level
      let bracketed = 0
      break
    end
    let low_run = run
  end
  if run = 2
    if compression < 1
      echo p1db: only $&compression dB of compression at the highest level
      let bracketed = 0
      break
    end
    let high_run = run
  end
  if run > 2
    if compression < 1
      let low_dbm = level
      let low_run = run
    else
      let high_dbm = level
      let high_run = run
    end
  end
  let run = run + 1
end

* interpolation at the pins
setplot const
let gain_small_db = gains_db[0]
print gain_small_db
if bracketed
  let low_compression  = gain_small_db - gains_db[low_run]
  let high_compression = gain_small_db - gains_db[high_run]
  let slope            = (pins_dbm[high_run] - pins_dbm[low_run]) / (high_compression - low_compression)
  let p1db_dbm         = pins_dbm[low_run] + (1 - low_compression) * slope
else
  let p1db_dbm = p1db_not_bracketed
end
print p1db_dbm
.endc
.end
