RUTIN settling of the outputs after RANGE and K pin edges of every edge rate
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0
* the pin that moves, range (0) or k0 (1), and its ramps, one for each pair of edges
.param edge_pin=0
.param ramp_a=1m ramp_b=10m ramp_c=100u ramp_d=1u
* edges that the transient runs through, each ramp starting t_gap after the last one
.param edges=2 t_gap=0.8
* powerup=1 ramps the supply from 0 V and moves the pin while pre is still high
.param powerup=0
.param t_first={powerup > 0.5 ? 0.02 : 0.1}
.param t_supply=10u t_arm={powerup > 0.5 ? 0.01 : 0}
.param move_base={edge_pin > 0.5 ? k0_level : range_level}
.param guard_a=2u
* the control block's copies
.csparam edge_pin=edge_pin ramp_a=ramp_a ramp_b=ramp_b ramp_c=ramp_c ramp_d=ramp_d
.csparam move_base=move_base edges=edges t_gap=t_gap t_first=t_first powerup=powerup t_supply=t_supply guard_a=guard_a
.csparam range_level=range_level k2_level=k2_level k1_level=k1_level k0_level=k0_level

.option abstol=1e-16 gmin=1e-15 reltol=1e-5
* with chgtol=1e-20 the step shrank to 6e-16 s on the first pin edge and the run stopped;
* 1e-16 C is still 2 uV on a 50 fF wire
.option chgtol=1e-16
* trapezoidal integration rings on the held outputs, a constant +-60 pA from step to step
.option method=gear
* the filter's operating point can take more than the default 100 newton steps
.option itl1=2000

* op takes the dc value; at powerup the transient starts from 0 V
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1 - powerup)} {t_supply} {vdd})

* the moving pin's level over vdd, eight edges, each ramp starting t_gap after the last
vmove move 0 dc {move_base} pwl(0 {move_base}
+ {t_first} {move_base} {t_first+ramp_a} {1-move_base}
+ {t_first+t_gap} {1-move_base} {t_first+t_gap+ramp_a} {move_base}
+ {t_first+2*t_gap} {move_base} {t_first+2*t_gap+ramp_b} {1-move_base}
+ {t_first+3*t_gap} {1-move_base} {t_first+3*t_gap+ramp_b} {move_base}
+ {t_first+4*t_gap} {move_base} {t_first+4*t_gap+ramp_c} {1-move_base}
+ {t_first+5*t_gap} {1-move_base} {t_first+5*t_gap+ramp_c} {move_base}
+ {t_first+6*t_gap} {move_base} {t_first+6*t_gap+ramp_d} {1-move_base}
+ {t_first+7*t_gap} {1-move_base} {t_first+7*t_gap+ramp_d} {move_base})
rmove move 0 1

* pins as cmos outputs on the filter's supply, as the register file's are
* braces stand as text in a b source, so each is bracketed
brange range 0 v = v(vdd)*(({1-edge_pin})*v(move) + ({edge_pin})*({range_level}))
ek2 k2 0 vdd 0 {k2_level}
ek1 k1 0 vdd 0 {k1_level}
bk0 k0 0 v = v(vdd)*(({edge_pin})*v(move) + ({1-edge_pin})*({k0_level}))
een en 0 vdd 0 1

* ptat reference, its current read back for the settling band
bref vdd iref i = {iref27}*(temper+273.15)/300.15

* previous stage, idle
erest rest 0 xdut.vq 0 1
isig rest src dc 0
vsrc src iin 0
rsrc iin rest 10G

xdut vdd 0 iin iref range k2 k1 k0 en ilp ihp ibp inotch iap rutin_filter

* supply current as a voltage through 1 ms, for the guard below: the pins' edges draw
* microsecond spikes that must not trip it. at power-up it watches from t_arm on: start-up
* itself draws 4.7 uA for about a millisecond (tt), over 2 uA through 1 ms
bsupply supply 0 v = -i(vdd)*u(time - {t_arm})
rguard supply guard 1Meg
cguard guard 0 1n

* next stages, powered with the filter
vlp ilp 0 dc {vdd/2} pwl(0 {vdd/2*(1 - powerup)} {t_supply} {vdd/2})
vhp ihp 0 dc {vdd/2} pwl(0 {vdd/2*(1 - powerup)} {t_supply} {vdd/2})
vbp ibp 0 dc {vdd/2} pwl(0 {vdd/2*(1 - powerup)} {t_supply} {vdd/2})
vnotch inotch 0 dc {vdd/2} pwl(0 {vdd/2*(1 - powerup)} {t_supply} {vdd/2})
vap iap 0 dc {vdd/2} pwl(0 {vdd/2*(1 - powerup)} {t_supply} {vdd/2})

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
* the plan that the post finds the edges by
let pin = edge_pin
let base_range = range_level
let base_code = 4*k2_level + 2*k1_level + k0_level
let edge_count = edges
let first = t_first
let gap = t_gap
let ramp_1 = ramp_a
let ramp_2 = ramp_b
let ramp_3 = ramp_c
let ramp_4 = ramp_d
let supply_ramp = powerup*t_supply
let t_stop = t_first + edges*t_gap
let guard_trip = guard_a
wrdata edgerate_op.txt lp hp bp notch ap iref pin base_range base_code edge_count first gap ramp_1 ramp_2 ramp_3 ramp_4 supply_ramp t_stop guard_trip
set stop_found = "$&t_stop"
set trip_found = "$&guard_a"

* the other state's operating point: the level that each edge leaves for
let toggled = 1 - move_base
set toggled_found = "$&toggled"
set base_found = "$&move_base"
if edge_pin > 0.5
  alterparam k0_level=$toggled_found
else
  alterparam range_level=$toggled_found
end
reset
op
let lp = i(vlp)
let hp = i(vhp)
let bp = i(vbp)
let notch = i(vnotch)
let ap = i(vap)
wrdata edgerate_toggled.txt lp hp bp notch ap
if edge_pin > 0.5
  alterparam k0_level=$base_found
else
  alterparam range_level=$base_found
end
reset

* earlier results go, so that a failed transient leaves nothing to write
destroy all
save i(vlp) i(vhp) i(vbp) i(vnotch) i(vap) v(range) v(k2) v(k1) v(k0) v(vdd) v(guard)
* a filter that breaks into oscillation draws microamps and needs sub-microsecond steps for
* hours, so the run stops above 2 uA and its record comes out short
stop when v(guard) > $trip_found
* a 1 us first step, as for start-up, so that the first step after each edge is short too
if powerup > 0.5
  tran 1u $stop_found 0 0.5m uic
else
  tran 1u $stop_found 0 0.5m
end
let lp = i(vlp)
let hp = i(vhp)
let bp = i(vbp)
let notch = i(vnotch)
let ap = i(vap)
* pins as logic levels, for the post to find the edges; the post reads them once the supply is up
let range = v(range)/(v(vdd) + 1e-9)
let k2 = v(k2)/(v(vdd) + 1e-9)
let k1 = v(k1)/(v(vdd) + 1e-9)
let k0 = v(k0)/(v(vdd) + 1e-9)
let supply_guard = v(guard)
wrdata edgerate_tran.txt lp hp bp notch ap range k2 k1 k0 supply_guard
.endc
.end
