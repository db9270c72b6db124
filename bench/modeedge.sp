RUTIN settling of the outputs after each K code and RANGE edge
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
* edges: code 2 to 5, 5 to 0, 0 to 2, then range 0 to 1 and back
.param t1=0.2 t2=1.7 t3=3.2 t4=4.7 t5=5.7
.param tr=1u

.option abstol=1e-16 gmin=1e-15 reltol=1e-5
* with chgtol=1e-20 the step shrank to 6e-16 s on the first pin edge and the run stopped;
* 1e-16 C is still 2 uV on a 50 fF wire
.option chgtol=1e-16
* trapezoidal integration rings on the held outputs, a constant +-60 pA from step to step
.option method=gear
* the filter's operating point can take more than the default 100 newton steps
.option itl1=2000

vdd vdd 0 {vdd}
* pins as cmos outputs, code 2 and range 0 for the operating point
vrange range 0 dc 0 pwl(0 0 {t4} 0 {t4+tr} {vdd} {t5} {vdd} {t5+tr} 0)
vk2 k2 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
vk1 k1 0 dc {vdd} pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t3} 0 {t3+tr} {vdd})
vk0 k0 0 dc 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0)
ven en 0 {vdd}

* ptat reference, its current read back for the settling band
bref vdd iref i = {iref27}*(temper+273.15)/300.15

* previous stage, idle
erest rest 0 xdut.vq 0 1
isig rest src dc 0
vsrc src iin 0
rsrc iin rest 10G

xdut vdd 0 iin iref range k2 k1 k0 en ilp ihp ibp inotch iap rutin_filter

* supply current as a voltage through 1 ms, for the guard below: the pins' edges draw
* microsecond spikes that must not trip it
bsupply supply 0 v = -i(vdd)
rguard supply guard 1Meg
cguard guard 0 1n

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
let lp = i(vlp)
let hp = i(vhp)
let bp = i(vbp)
let notch = i(vnotch)
let ap = i(vap)
let iref = @bref[i]
wrdata modeedge_op.txt lp hp bp notch ap iref

* earlier results go, so that a failed transient leaves nothing to write
destroy all
save i(vlp) i(vhp) i(vbp) i(vnotch) i(vap) v(range) v(k2) v(k1) v(k0) v(vdd) v(guard)
* a filter that breaks into oscillation draws microamps and needs sub-microsecond steps for
* hours, so the run stops above 2 uA and its record comes out short
stop when v(guard) > 2e-6
* a 1 us first step, as for start-up, so that the first step after each edge is short too
tran 1u 7.7 0 0.5m
let lp = i(vlp)
let hp = i(vhp)
let bp = i(vbp)
let notch = i(vnotch)
let ap = i(vap)
* pins as logic levels, for the post to find the edges
let range = v(range)/v(vdd)
let k2 = v(k2)/v(vdd)
let k1 = v(k1)/v(vdd)
let k0 = v(k0)/v(vdd)
let supply_guard = v(guard)
wrdata modeedge_tran.txt lp hp bp notch ap range k2 k1 k0 supply_guard
.endc
.end
