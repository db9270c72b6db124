RUTIN band-pass with f0 set to 5 Hz, and the tuning law against the 13 Hz setting
.include ../circuit/rutin_filter.spice

.param vdd=1.8
* reference scaled from 13 Hz to 5 Hz
.param iref27={150p*5/13}
.param range_level=0 k2_level=0 k1_level=1 k0_level=0

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
* the filter's operating point can take more than the default 100 newton steps
.option itl1=2000

vdd vdd 0 {vdd}
vrange range 0 {range_level*vdd}
vk2 k2 0 {k2_level*vdd}
vk1 k1 0 {k1_level*vdd}
vk0 k0 0 {k0_level*vdd}
ven en 0 {vdd}

* ptat reference
bref vdd iref i = {iref27}*(temper+273.15)/300.15

* previous stage
erest rest 0 xdut.vq 0 1
isig rest src dc 0 ac 1
vsrc src iin 0
rsrc iin rest 10G

xdut vdd 0 iin iref range k2 k1 k0 en ilp ihp ibp inotch iap rutin_filter

* next stages
vlp ilp 0 {vdd/2}
vhp ihp 0 {vdd/2}
vbp ibp 0 {vdd/2}
vnotch inotch 0 {vdd/2}
vap iap 0 {vdd/2}

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0

op
let offset_bp_mv = 1000*(v(xdut.cbp) - v(xdut.vq))
let offset_lp_mv = 1000*(v(xdut.clp) - v(xdut.vq))
print offset_bp_mv offset_lp_mv

* the 5 Hz setting, then the 13 Hz setting in the same run
foreach run 0 1
  if $run = 1
    alterparam iref27=150p
    reset
  end

  * earlier results go, so that a failed sweep leaves nothing to measure
  destroy all
  ac dec 500 0.5 500
  * peak frequency from the -0.1 dB crossings, finer than the sweep's grid
  let bp_db = db(i(vbp))
  meas ac bp_peak_db max bp_db
  let near_top = bp_peak_db - 0.1
  let half_power = bp_peak_db - 3.0103
  meas ac f_top_lo when bp_db=$&near_top rise=1
  meas ac f_top_hi when bp_db=$&near_top fall=1
  meas ac f_half_lo when bp_db=$&half_power rise=1
  meas ac f_half_hi when bp_db=$&half_power fall=1
  let f0 = sqrt(f_top_lo*f_top_hi)

  if $run = 0
    let f0_hz = f0
    let q = f0/(f_half_hi - f_half_lo)
    let gain_db = bp_peak_db
    print f0_hz q gain_db
    set f0_5hz = "$&f0"
  end
  if $run = 1
    * f0 follows iref in proportion, so the ratio of the two settings is 5/13
    let f0_13hz = f0
    let tune_error_pct = 100*(($f0_5hz/f0_13hz)/(5/13) - 1)
    print f0_13hz tune_error_pct
  end
end
.endc
.end
