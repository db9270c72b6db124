rutin_oneshot bench: change detector on range and k0 at four edge rates, and a change while pre is high
.include ../circuit/rutin_oneshot.spice

.param vdd=1.8
.param iref27=150p
* pre falls at 30 ms; range rises at 20 ms, while pre is high
.param tpre=30m tchg=20m
* then one edge every 60 ms from 150 ms, range and k0 in turn, each pin at 1 us, 100 us,
* 1 ms and 10 ms, falling and rising; then k0 and range 10 ms apart, to retrigger
.param t0=150m dt=60m
.param tk=1110m tr=1120m

.option abstol=1e-16 gmin=1e-15 reltol=1e-5
* as in modeedge, for the 1 us pin edges: 1e-16 C is 2 uV on a 50 fF node
.option chgtol=1e-16
.option method=gear

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* detector supply alone
vdet vdd vdd_d 0

* ptat reference into a copy of the bias block's reference diode
bref vdd iref i = {iref27}*(temper+273.15)/300.15
xra ia iref 0 0 sky130_fd_pr__nfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16
xrb iref iref ia 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=34.32 ps=34.32

* pins as cmos outputs following the supply, through 10 kOhm
vlr lr 0 pwl(0 0 {tchg} 0 {tchg+1u} 1
+ {t0} 1 {t0+1u} 0
+ {t0+2*dt} 0 {t0+2*dt+1u} 1
+ {t0+4*dt} 1 {t0+4*dt+100u} 0
+ {t0+6*dt} 0 {t0+6*dt+100u} 1
+ {t0+8*dt} 1 {t0+8*dt+1m} 0
+ {t0+10*dt} 0 {t0+10*dt+1m} 1
+ {t0+12*dt} 1 {t0+12*dt+10m} 0
+ {t0+14*dt} 0 {t0+14*dt+10m} 1
+ {tr} 1 {tr+1u} 0)
vlk lk 0 pwl(0 0
+ {t0+dt} 0 {t0+dt+1u} 1
+ {t0+3*dt} 1 {t0+3*dt+1u} 0
+ {t0+5*dt} 0 {t0+5*dt+100u} 1
+ {t0+7*dt} 1 {t0+7*dt+100u} 0
+ {t0+9*dt} 0 {t0+9*dt+1m} 1
+ {t0+11*dt} 1 {t0+11*dt+1m} 0
+ {t0+13*dt} 0 {t0+13*dt+10m} 1
+ {t0+15*dt} 1 {t0+15*dt+10m} 0
+ {tk} 0 {tk+1u} 1)
* pre meets byp only at the bias block's switch, so here it marks the time alone
vlp lp 0 pwl(0 1 {tpre} 1 {tpre+10u} 0)
brange sr 0 v = v(vdd)*v(lr)
rrange sr range 10k
bk0 sk0 0 v = v(vdd)*v(lk)
rk0 sk0 k0 10k
bpre spre 0 v = v(vdd)*v(lp)
rpre spre pre 10k
* code 2
rk2 k2 0 10k
rk1 k1 vdd 10k

xdut vdd_d 0 range k2 k1 k0 iref byp rng rutin_oneshot
* the bypass switch's gate and a gate of the lead's timer
cbyp byp 0 2f
crng rng 0 2f

.control
* from a discharged circuit and a supply ramp, as at power-up
save v(vdd) v(byp) v(rng) v(pre) i(vdet)
tran 10u 1.35 0 50u uic
let vh = vecmax(v(vdd))/2
let bh = v(byp) gt vh
let gh = v(rng) gt vh

* change while pre is high: byp must outlast pre, and run its window from the change.
* byp's own power-up window may end before the change, so its fall is read from there
meas tran pre_fall when v(pre)=$&vh fall=1
meas tran pre_byp when v(byp)=$&vh fall=1 from=20m
let pre_window_ms = (pre_byp - 20m)*1000
let pre_held = pre_byp gt pre_fall
meas tran pre_idle avg i(vdet) from=120m to=145m
let pre_idle_pa = pre_idle*1e12
print pre_window_ms pre_held pre_idle_pa

* edges: start, ramp, and 1 for range
compose ts values 150m 210m 270m 330m 390m 450m 510m 570m 630m 690m 750m 810m 870m 930m 990m 1050m
compose tramp values 1u 1u 1u 1u 100u 100u 100u 100u 1m 1m 1m 1m 10m 10m 10m 10m
compose isr values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let fired = 0
let rfired = 0
let rfalse = 0
let wmin = 1
let wmax = 0
let rmin = 1
let wk = 0
let qmax = 0
let lmax = 0
let qmin = 1
let n = 0
while n < 16
  let ta = ts[n] - 2m
  let tb = ts[n] + tramp[n]/2
  let tc = tb + 58m
  let tf = ts[n]
  let tg = ts[n] + tramp[n] + 20m
  meas tran bwas find v(byp) at=$&ta
  meas tran bon integ bh from=$&tb to=$&tc
  meas tran gon integ gh from=$&tf to=$&tg
  meas tran q integ i(vdet) from=$&ta to=$&tc
  let td = tb + 2m
  meas tran bsoon integ bh from=$&tb to=$&td
  let lat = (2m - bsoon)*(n lt 8)
  let lmax = lmax + (lat gt lmax)*(lat - lmax)
  let qmax = qmax + (q gt qmax)*(q - qmax)
  let qmin = qmin + (q lt qmin)*(q - qmin)
  let fired = fired + (bwas lt vh)*(bon gt 1m)
  let wmin = wmin + (bon lt wmin)*(bon - wmin)
  let wmax = wmax + (bon gt wmax)*(bon - wmax)
  let rfired = rfired + isr[n]*(gon ge 100u)
  let rfalse = rfalse + (1 - isr[n])*(gon gt 1u)
  let rmin = rmin + isr[n]*(gon lt rmin)*(gon - rmin)
  let wk = wk + (n eq 1)*bon
  let n = n + 1
end

* retrigger: k0 fires, and range 10 ms later restarts the window, which a lone k0 edge
* of the same kind would have closed 10 ms earlier
meas tran bon integ bh from=1110m to=1178m
meas tran bre integ bh from=1120m to=1178m
meas tran gon integ gh from=1120m to=1140m
let fired = fired + (bon - bre gt 9m) + (bre gt wk - 7m)
let rfired = rfired + (gon ge 100u)
let rmin = rmin + (gon lt rmin)*(gon - rmin)
let wmin = wmin + (bre lt wmin)*(bre - wmin)
let wmax = wmax + (bre gt wmax)*(bre - wmax)

let edges_fired = fired/18
let byp_min_ms = wmin*1000
let byp_max_ms = wmax*1000
let rng_fired = rfired/9
let rng_false = rfalse
let rng_min_us = rmin*1e6
* supply charge of an edge, 1 us to 10 ms: a gate that drew crossover current on a slow
* ramp would show as a spread
* how long byp takes to rise after a 1 us or 100 us edge's midpoint
let byp_delay_us = lmax*1e6
let edge_pc_min = qmin*1e12
let edge_pc_max = qmax*1e12
meas tran idle avg i(vdet) from=1250m to=1350m
let idle_pa = idle*1e12
print edges_fired byp_min_ms byp_max_ms rng_fired rng_false rng_min_us byp_delay_us edge_pc_min edge_pc_max idle_pa
.endc
.end
