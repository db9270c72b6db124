RUTIN five outputs at this run's own f0
.include ../circuit/rutin_filter.spice
.include fullscale.inc

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0
* tone at half of full scale in rms, set to the measured f0 before the transient
.param ftone=13
.param tone_peak={0.5*sqrt(2)*fs_rms}

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
* trapezoidal integration rings on the held outputs, a constant +-60 pA from step to step
.option method=gear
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

* previous stage, vsrc reads the source's own current
erest rest 0 xdut.vq 0 1
isig rest src dc 0 ac 1 sin(0 {tone_peak} {ftone})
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

op
let offset_bp_mv = 1000*(v(xdut.cbp) - v(xdut.vq))
let offset_lp_mv = 1000*(v(xdut.clp) - v(xdut.vq))
print offset_bp_mv offset_lp_mv

* peak frequency from the -0.1 dB crossings, finer than the sweep's grid
ac dec 500 1 2k
let bp_db = db(i(vbp))
meas ac bp_peak_db max bp_db
let near_top = bp_peak_db - 0.1
meas ac f_top_lo when bp_db=$&near_top rise=1
meas ac f_top_hi when bp_db=$&near_top fall=1
let f0 = sqrt(f_top_lo*f_top_hi)
set f0_found = "$&f0"
let bp = mag(i(vbp))
wrdata function_ac.txt bp

* earlier results go, so that a failed transient leaves nothing to write
destroy all
alterparam ftone=$f0_found
reset
save i(vsrc) i(vlp) i(vhp) i(vbp) i(vnotch) i(vap)
tran 0.5m 2 0 0.5m
let iin = i(vsrc)
let lp = i(vlp)
let hp = i(vhp)
let bp = i(vbp)
let notch = i(vnotch)
let ap = i(vap)
wrdata function_tran.txt iin lp hp bp notch ap
.endc
.end
