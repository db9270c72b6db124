RUTIN start-up from a supply ramp with every capacitor discharged
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0

.option abstol=1e-16 gmin=1e-15 reltol=1e-5
* the divider's followers ring during the ramp, and at chgtol=1e-20 the step stalled there at tt;
* at 1e-16 ss_cold and ff_hot settle the same to 0.01 ms
.option chgtol=1e-16
* trapezoidal integration rings on the held outputs, a constant +-60 pA from step to step
.option method=gear
* the filter's operating point can take more than the default 100 newton steps
.option itl1=2000

* op takes the dc value, the transient the ramp from 0 V
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* static levels follow the supply, as the register file's outputs do
erange range 0 vdd 0 {range_level}
ek2 k2 0 vdd 0 {k2_level}
ek1 k1 0 vdd 0 {k1_level}
ek0 k0 0 vdd 0 {k0_level}
een en 0 vdd 0 1

* ptat reference, its current read back for the settling band
bref vdd iref i = {iref27}*(temper+273.15)/300.15

* previous stage, idle
erest rest 0 xdut.vq 0 1
isig rest src dc 0
vsrc src iin 0
rsrc iin rest 10G

xdut vdd 0 iin iref range k2 k1 k0 en ilp ihp ibp inotch iap rutin_filter

* next stages, powered with the filter from the same ramp
vlp ilp 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
vhp ihp 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
vbp ibp 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
vnotch inotch 0 dc {vdd/2} pwl(0 0 10u {vdd/2})
vap iap 0 dc {vdd/2} pwl(0 0 10u {vdd/2})

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale

* quiescent levels
op
let offset_bp_mv = 1000*(v(xdut.cbp) - v(xdut.vq))
let offset_lp_mv = 1000*(v(xdut.clp) - v(xdut.vq))
print offset_bp_mv offset_lp_mv
let lp = i(vlp)
let hp = i(vhp)
let bp = i(vbp)
let notch = i(vnotch)
let ap = i(vap)
let iref = @bref[i]
wrdata startup_op.txt lp hp bp notch ap iref

* earlier results go, so that a failed transient leaves nothing to write
destroy all
save i(vlp) i(vhp) i(vbp) i(vnotch) i(vap) v(xdut.cbp) v(xdut.clp) v(xdut.vq)
* a 1 us first step follows the 10 us ramp; with 0.5 ms it aborted at ff_hot near 12 us
tran 1u 0.8 0 0.5m uic
let lp = i(vlp)
let hp = i(vhp)
let bp = i(vbp)
let notch = i(vnotch)
let ap = i(vap)
let offset_bp = v(xdut.cbp) - v(xdut.vq)
let offset_lp = v(xdut.clp) - v(xdut.vq)
wrdata startup_tran.txt lp hp bp notch ap offset_bp offset_lp
.endc
.end
