RUTIN idle supply power, reference included
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0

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

* ptat reference, drawn from vdd so that its power counts
bref vdd iref i = {iref27}*(temper+273.15)/300.15

* previous stage, idle
erest rest 0 xdut.vq 0 1
isig rest src dc 0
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

* earlier results go, so that a failed transient leaves nothing to measure
destroy all
save i(vdd) v(vdd)
tran 0.5m 1.2 0 0.5m
let supply = -i(vdd)*v(vdd)
meas tran supply_avg avg supply from=1.0 to=1.2
let power_nw = 1e9*supply_avg
print power_nw
.endc
.end
