RUTIN power with en low, then enable after a drift of the reference and the states
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0
* en rises here, after the drift is preset
.param ton=50m
* drift preset on vqf and the states, from the quiescent vq found first
.param vqf_ic=0.6 cbp_ic=0.6 clp_ic=0.2

.option abstol=1e-16 gmin=1e-15 reltol=1e-5
* the en edge stalled the time step at chgtol=1e-20, as a pin edge does in the mode-edge bench
.option chgtol=1e-16
.option method=gear
.option itl1=2000

vdd vdd 0 {vdd}
vrange range 0 {range_level*vdd}
vk2 k2 0 {k2_level*vdd}
vk1 k1 0 {k1_level*vdd}
vk0 k0 0 {k0_level*vdd}
* op takes the dc value, the transient holds en low until ton
ven en 0 dc {vdd} pwl(0 0 {ton} 0 {ton+10u} {vdd})

* ptat reference with the compliance of a pfet source: the pin is opened while en is low
bref vdd iref i = {iref27}*(temper+273.15)/300.15*max(0, 1 - exp(-(v(vdd)-v(iref))/0.05))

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

* the transient starts from these, every other node at 0 V, as after a long time off
.ic v(xdut.xbias.vqf)={vqf_ic} v(xdut.cbp)={cbp_ic} v(xdut.clp)={clp_ic}

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
set wr_vecnames
set wr_singlescale

* quiescent levels with en high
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
wrdata enable_op.txt lp hp bp notch ap iref
let vqf_up = v(xdut.vq) + 0.2
let clp_down = v(xdut.vq) - 0.2
alterparam vqf_ic = $&vqf_up
alterparam cbp_ic = $&vqf_up
alterparam clp_ic = $&clp_down
reset

* earlier results go, so that a failed transient leaves nothing to write
destroy all
save v(vdd) i(vdd) i(vlp) i(vhp) i(vbp) i(vnotch) i(vap) v(xdut.cbp) v(xdut.clp) v(xdut.vq) v(xdut.xbias.vqf)
tran 1u 0.65 0 0.5m uic
let supply = -i(vdd)*v(vdd)
meas tran off_avg avg supply from=40m to=49m
let power_off_nw = 1e9*off_avg
print power_off_nw

let lp = i(vlp)
let hp = i(vhp)
let bp = i(vbp)
let notch = i(vnotch)
let ap = i(vap)
let offset_bp = v(xdut.cbp) - v(xdut.vq)
let offset_lp = v(xdut.clp) - v(xdut.vq)
wrdata enable_tran.txt lp hp bp notch ap offset_bp offset_lp
.endc
.end
