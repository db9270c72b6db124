RUTIN recovery after an overload of the input
.include ../circuit/rutin_filter.spice
.include fullscale.inc

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0
* drive in multiples of full scale, a step (burst=0) or a burst at f0 (burst=1);
* a second drive (amp2 above 0) follows t_after after the first one's release
.param amp=100 burst=0 amp2=0 burst2=0
* step from t_on with 1 ms edges, held 150 ms; a burst of whole periods near 200 ms
.param t_on=10m t_edge=1m t_hold=150m t_after=600m
.param ftone=13 t_burst=200m t_on2=2
* full scale follows the ptat reference, and I0 at range high
.param level={amp*fs_rms*(1+9*range_level)} level2={amp2*fs_rms*(1+9*range_level)}
* the supply guard scales with I0 too
.param guard_a={2u*(1+9*range_level)}
* the control block's copies
.csparam iref27=iref27 range_level=range_level amp=amp burst=burst amp2=amp2 burst2=burst2 level=level level2=level2 guard_a=guard_a
.csparam t_on=t_on t_edge=t_edge t_hold=t_hold t_after=t_after t_burst_aim=t_burst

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

* ptat reference, its current read back for the settling band
bref vdd iref i = {iref27}*(temper+273.15)/300.15

* unit drives: a step, or a sine cancelled by a second one after whole periods
vstep step 0 dc 0 pulse(0 1 {t_on} {t_edge} {t_edge} {t_hold} 10)
rstep step 0 1
vsin1 sine sine_end dc 0 sin(0 1 {ftone} {t_on})
vsin2 sine_end 0 dc 0 sin(0 -1 {ftone} {t_on+t_burst})
rsine sine 0 1
vstep2 step2 0 dc 0 pulse(0 1 {t_on2} {t_edge} {t_edge} {t_hold} 10)
rstep2 step2 0 1
vsin3 sine2 sine2_end dc 0 sin(0 1 {ftone} {t_on2})
vsin4 sine2_end 0 dc 0 sin(0 -1 {ftone} {t_on2+t_burst})
rsine2 sine2 0 1

* previous stage, its drive scaled with the ptat reference; idle at the operating point
erest rest 0 xdut.vq 0 1
* braces stand as text in a b source, so each is bracketed
bsig rest src i = (temper+273.15)/300.15*(({level})*(v(step)*({1-burst}) + v(sine)*({burst}))
+ + ({level2})*(v(step2)*({1-burst2}) + v(sine2)*({burst2})))
iac rest src dc 0 ac 1
vsrc src iin 0
rsrc iin rest 10G

xdut vdd 0 iin iref range k2 k1 k0 en ilp ihp ibp inotch iap rutin_filter

* supply current as a voltage through 1 ms, for the guard below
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

* the burst's tone on this run's own peak, from the -0.1 dB crossings
ac dec 100 1 2k
let bp_db = db(i(vbp))
meas ac bp_peak_db max bp_db
let near_top = bp_peak_db - 0.1
meas ac f_top_lo when bp_db=$&near_top rise=1
meas ac f_top_hi when bp_db=$&near_top fall=1
let f0_hz = sqrt(f_top_lo*f_top_hi)
print f0_hz
let periods = floor(t_burst_aim*f0_hz + 0.5)
if periods < 1
  let periods = 1
end
let t_burst = periods/f0_hz
let t_release = t_on + burst*t_burst + (1 - burst)*(2*t_edge + t_hold)
let t_on_2 = t_release + t_after
let t_release_2 = t_on_2 + burst2*t_burst + (1 - burst2)*(2*t_edge + t_hold)
let t_stop = t_release + t_after
if amp2 > 0
  let t_stop = t_release_2 + t_after
else
  let t_on_2 = 0
  let t_release_2 = 0
end
set f0_found = "$&f0_hz"
set burst_found = "$&t_burst"
set release_found = "$&t_release"
set on2_found = "$&t_on_2"
set release2_found = "$&t_release_2"
set stop_found = "$&t_stop"
set trip_found = "$&guard_a"

* rest levels, and the plan that the post times the release by
setplot op1
let lp = i(vlp)
let hp = i(vhp)
let bp = i(vbp)
let notch = i(vnotch)
let ap = i(vap)
let iref = @bref[i]
let supply = v(supply)
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vkn = v(xdut.vkn)
let vkp = v(xdut.vkp)
let i0_of_iref = 1 + 9*range_level
let amp_1 = amp
let burst_1 = burst
* the drive follows the ptat reference
let drive_peak_1 = level*iref/iref27
let t_release_1 = $release_found
let amp_2 = amp2
let burst_2 = burst2
let drive_peak_2 = level2*iref/iref27
let t_on_2 = $on2_found
let t_release_2 = $release2_found
let t_stop = $stop_found
let guard_trip = guard_a
wrdata overload_op.txt lp hp bp notch ap iref supply vbn vbp vkn vkp i0_of_iref amp_1 burst_1 drive_peak_1 t_release_1 amp_2 burst_2 drive_peak_2 t_on_2 t_release_2 t_stop guard_trip

* earlier results go, so that a failed transient leaves nothing to write
destroy all
alterparam ftone=$f0_found
alterparam t_burst=$burst_found
alterparam t_on2=$on2_found
reset
save i(vsrc) i(vlp) i(vhp) i(vbp) i(vnotch) i(vap) v(xdut.vbn) v(xdut.vbp) v(xdut.vkn) v(xdut.vkp) v(supply) v(guard)
* a filter that breaks into oscillation draws microamps and needs sub-microsecond steps for
* hours, so the run stops near 150 times the quiescent supply and its record comes out short
stop when v(guard) > $trip_found
tran 1u $stop_found 0 0.5m
let iin = i(vsrc)
let lp = i(vlp)
let hp = i(vhp)
let bp = i(vbp)
let notch = i(vnotch)
let ap = i(vap)
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vkn = v(xdut.vkn)
let vkp = v(xdut.vkp)
let supply = v(supply)
let supply_guard = v(guard)
wrdata overload_tran.txt iin lp hp bp notch ap vbn vbp vkn vkp supply supply_guard
.endc
.end
