RUTIN band-pass response, f0, Q and RANGE ratio
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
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

* code 2, code 1, code 4, then code 2 at range high
foreach run 0 1 2 3
  if $run = 1
    alterparam k1_level=0
    alterparam k0_level=1
  end
  if $run = 2
    alterparam k2_level=1
    alterparam k0_level=0
  end
  if $run = 3
    alterparam k2_level=0
    alterparam k1_level=1
    alterparam range_level=1
  end
  if $run > 0
    reset
  end

  * earlier results go, so that a failed sweep leaves nothing to measure
  destroy all
  ac dec 500 1 2k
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
  let qbw = f0/(f_half_hi - f_half_lo)

  if $run = 0
    let f0_hz = f0
    let q = qbw
    let gain_db = bp_peak_db
    print f0_hz q gain_db
    set f0_low = "$&f0"
  end
  if $run = 1
    let q_k1 = qbw
    print q_k1
  end
  if $run = 2
    let q_k4 = qbw
    print q_k4
  end
  if $run = 3
    let f0_ratio = f0/$f0_low
    let q_r1 = qbw
    let gain_r1_db = bp_peak_db
    print f0_ratio q_r1 gain_r1_db
  end
end
.endc
.end
