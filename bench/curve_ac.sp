RUTIN datasheet curves: the five outputs' response and the band-pass noise
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
* the filter's operating point can take more than the default 100 newton steps
.option itl1=2000
* KLU gives wrong .noise results
.option sparse

vdd vdd 0 {vdd}
vrange range 0 {range_level*vdd}
vk2 k2 0 {k2_level*vdd}
vk1 k1 0 {k1_level*vdd}
vk0 k0 0 {k0_level*vdd}
ven en 0 {vdd}

* ptat reference
bref vdd iref i = {iref27}*(temper+273.15)/300.15

* previous stage, vsrc reads the source's own current
erest rest 0 xdut.vq 0 1
isig rest src dc 0 ac 1
vsrc src iin 0
rsrc iin rest 10G

xdut vdd 0 iin iref range k2 k1 k0 en ilp ihp ibp inotch iap rutin_filter

* next stages, band-pass through a noiseless sense resistor far below its output resistance
vlp ilp 0 {vdd/2}
vhp ihp 0 {vdd/2}
rsense ibp ibps 1Meg noisy=0
vbp ibps 0 {vdd/2}
vnotch inotch 0 {vdd/2}
vap iap 0 {vdd/2}

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale

op
noise v(ibp,ibps) isig dec 50 0.5 50
setplot noise1
let bp = onoise_spectrum/@rsense[resistance]
wrdata curve_noise.txt bp

* earlier results go, so that a failed sweep leaves nothing to write
destroy all
ac dec 500 0.5 500
let lp = mag(i(vlp)/i(vsrc))
let hp = mag(i(vhp)/i(vsrc))
let bp = mag(i(vbp)/i(vsrc))
let notch = mag(i(vnotch)/i(vsrc))
let ap = mag(i(vap)/i(vsrc))
let ap_deg = 180/pi*cph(i(vap)/i(vsrc))
wrdata curve_ac.txt lp hp bp notch ap ap_deg

let bp_db = db(bp)
meas ac bp_peak_db max bp_db
let near_top = bp_peak_db - 0.1
let half_power = bp_peak_db - 3.0103
meas ac f_top_lo when bp_db=$&near_top rise=1
meas ac f_top_hi when bp_db=$&near_top fall=1
meas ac f_half_lo when bp_db=$&half_power rise=1
meas ac f_half_hi when bp_db=$&half_power fall=1
let f0_hz = sqrt(f_top_lo*f_top_hi)
let q = f0_hz/(f_half_hi - f_half_lo)
print f0_hz q
.endc
.end
