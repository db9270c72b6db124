RUTIN datasheet curves: band-pass f0 against iref at both ranges, Q against the K code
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
set wr_vecnames
set wr_singlescale

* K codes at iref of 150 pA and RANGE=0
foreach code 0 1 2 3 4 5 6 7
  let bits = $code
  let b2 = floor(bits/4)
  let b1 = floor(bits/2) - 2*b2
  let b0 = bits - 2*floor(bits/2)
  alterparam k2_level=$&b2
  alterparam k1_level=$&b1
  alterparam k0_level=$&b0
  reset
  * earlier results go, so that a failed sweep leaves nothing to write
  destroy all
  save i(vbp) i(vsrc)
  ac dec 200 0.5 500
  let bp = mag(i(vbp)/i(vsrc))
  let code = $code*unitvec(length(frequency))
  wrdata curve_code_{$code}.txt bp code
  let bp_db = db(bp)
  meas ac bp_peak_db max bp_db
  let near_top = bp_peak_db - 0.1
  let half_power = bp_peak_db - 3.0103
  meas ac f_top_lo when bp_db=$&near_top rise=1
  meas ac f_top_hi when bp_db=$&near_top fall=1
  meas ac f_half_lo when bp_db=$&half_power rise=1
  meas ac f_half_hi when bp_db=$&half_power fall=1
  let qbw = sqrt(f_top_lo*f_top_hi)/(f_half_hi - f_half_lo)
  echo "q_code{$code} = $&qbw"
end

* iref from 5 to 35 Hz at RANGE=0, the same currents at RANGE=1, K code 2
alterparam k2_level=0
alterparam k1_level=1
alterparam k0_level=0
foreach range 0 1
  alterparam range_level=$range
  foreach point 59 73 91 113 140 174 217 269 334 415
    let iref_now = $point*1e-12
    alterparam iref27=$&iref_now
    reset
    destroy all
    save i(vbp) i(vsrc)
    ac dec 200 0.5 5k
    let bp = mag(i(vbp)/i(vsrc))
    let iref = $point*1e-12*unitvec(length(frequency))
    let range = $range*unitvec(length(frequency))
    wrdata curve_iref_r{$range}_{$point}p.txt bp iref range
    let bp_db = db(bp)
    meas ac bp_peak_db max bp_db
    let near_top = bp_peak_db - 0.1
    meas ac f_top_lo when bp_db=$&near_top rise=1
    meas ac f_top_hi when bp_db=$&near_top fall=1
    let f0 = sqrt(f_top_lo*f_top_hi)
    echo "f0_r{$range}_{$point}pa_hz = $&f0"
  end
end
.endc
.end
