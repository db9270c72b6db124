RUTIN operating points at both RANGE settings, for the nodeset table
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
* from the nodesets the filter's operating point can take more than the default 100 newton steps
.option itl1=2000
.include nodeset.inc

vdd vdd 0 {vdd}
vrange range 0 {range_level*vdd}
vk2 k2 0 {k2_level*vdd}
vk1 k1 0 {k1_level*vdd}
vk0 k0 0 {k0_level*vdd}

* ptat reference
bref vdd iref i = {iref27}*(temper+273.15)/300.15

* previous stage
erest rest 0 xdut.vq 0 1
isig rest src dc 0 ac 1
vsrc src iin 0
rsrc iin rest 10G

xdut vdd 0 iin iref range k2 k1 k0 ilp ihp ibp inotch iap rutin_filter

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
wrnodev oppoint_r0.txt
alterparam range_level=1
reset
op
wrnodev oppoint_r1.txt
let offset_bp_mv = 1000*(v(xdut.cbp) - v(xdut.vq))
print offset_bp_mv
.endc
.end
