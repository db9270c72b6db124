RUTIN output compliance: low-pass current against its pin voltage at a dc input of I0
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
.option itl1=2000

vdd vdd 0 {vdd}
vrange range 0 {range_level*vdd}
vk2 k2 0 {k2_level*vdd}
vk1 k1 0 {k1_level*vdd}
vk0 k0 0 {k0_level*vdd}
ven en 0 {vdd}

bref vdd iref i = {iref27}*(temper+273.15)/300.15

* previous stage, dc input of I0 so that the low-pass output carries I0
erest rest 0 xdut.vq 0 1
bsig rest src i = {iref27}*(temper+273.15)/300.15
vsrc src iin 0
rsrc iin rest 10G

xdut vdd 0 iin iref range k2 k1 k0 en ilp ihp ibp inotch iap rutin_filter

* next stages, the low-pass pin walked slowly from vdd/2 up to vdd, back, and down to 0;
* the half second at vdd/2 lets the output stage recover from saturation
vlp ilp 0 dc {vdd/2} pwl(0 {vdd/2} 0.1 {vdd/2} 1.0 {vdd} 1.1 {vdd/2} 1.6 {vdd/2} 2.5 0)
vhp ihp 0 {vdd/2}
vbp ibp 0 {vdd/2}
vnotch inotch 0 {vdd/2}
vap iap 0 {vdd/2}

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
op
let ilp_mid = i(vlp)
print ilp_mid
set ilp_mid = "$&ilp_mid"

* a dc sweep lost Newton at ff_hot, a transient ramp follows the output stage into saturation;
* at 1 V/s the pin's capacitance carries a few fA
tran 1m 2.5 0 1m
let near = abs(i(vlp) - $ilp_mid) - 0.01*abs($ilp_mid)
let vmid = v(vdd)[0]/2
meas tran high_s when near=0 rise=1 from=0.1 to=1.0
meas tran low_s when near=0 rise=1 from=1.6 to=2.5
let pin_high_v = vmid*(1 + (high_s - 0.1)/0.9)
let pin_low_v = vmid*(1 - (low_s - 1.6)/0.9)
print pin_low_v pin_high_v
.endc
.end
