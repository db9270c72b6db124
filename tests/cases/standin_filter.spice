.subckt standin_line_noise a b
rline a b 1e13
.ends standin_line_noise

.subckt rutin_filter vdd vss iin iref range k2 k1 k0 en ilp ihp ibp inotch iap
* behavioural biquad for the benches' own tests, never a design view
* a state v - vq carries its current as 0.1 mV per pA
.param rstate=1e8 cint=100p rin=120Meg
.param w0ref={2*3.14159265358979*13/150p}
.param cubic=0.004

vq vq vss 0.39
rref iref vss 1Meg noisy=0

* unit current in pA, x10 at range high
bi0 i0p vss v = 1e6*v(iref,vss)*(1 + 9*u(v(range,vss) - 0.5*v(vdd,vss)))
bkw kw vss v = (1 + 4*u(v(k2,vss) - 0.5*v(vdd,vss)) + 2*u(v(k1,vss) - 0.5*v(vdd,vss)) + u(v(k0,vss) - 0.5*v(vdd,vss)))/6

* input resistance, then a mild cubic so that imd3 is not zero
rin iin vq {rin}
bxp xp vss v = 1e12*v(iin,vq)/{rin}
bxn xn vss v = v(xp,vss) - {cubic}*v(xp,vss)**3/v(i0p,vss)**2

* summer, hp = x - K*bp - lp, all in pA
bhp chp vss v = v(vq,vss) + 1e-12*{rstate}*(v(xn,vss) - v(kw,vss)*1e12*v(cbp,vq)/{rstate} - 1e12*v(clp,vq)/{rstate})

* lossless integrators, C*dv/dt = C*rstate*w0*i
bint1 vss cbp i = {cint*rstate*w0ref}*1e-12*v(i0p,vss)*v(chp,vq)/{rstate}
bint2 vss clp i = {cint*rstate*w0ref}*1e-12*v(i0p,vss)*v(cbp,vq)/{rstate}
c1 cbp vss {cint}
c2 clp vss {cint}

* power-up precharge, released about 24 ms after vdd rises
rrdy vdd rdy 200Meg
crdy rdy vss 100p
bpre pre vss v = v(vdd,vss)*u(0.7*v(vdd,vss) - v(rdy,vss))
bpc1 cbp vss i = 1u*v(cbp,vq)*u(0.7*v(vdd,vss) - v(rdy,vss))
bpc2 clp vss i = 1u*v(clp,vq)*u(0.7*v(vdd,vss) - v(rdy,vss))

* outputs pushed into the pins, K-weighted band-pass
blp vss ilp i = v(clp,vq)/{rstate}
bhpo vss ihp i = v(chp,vq)/{rstate}
bbp vss ibp i = v(kw,vss)*v(cbp,vq)/{rstate}
bnotch vss inotch i = (v(chp,vq) + v(clp,vq))/{rstate}
bap vss iap i = (v(chp,vq) + v(clp,vq) - v(kw,vss)*v(cbp,vq))/{rstate}

* a little line noise, under the instance name that the two-tone post reads
xbias cbp vq standin_line_noise

* still bias lines, for the benches that watch them
vlbn vbn vss 0.15
vlbp vbp vss 0.95
vlkn vkn vss 0.17
vlkp vkp vss 0.93

* 4.5 nA of quiescent supply current
rsupply vdd vss 400Meg
.ends rutin_filter
