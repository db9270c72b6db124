RUTIN two-tone IMD3 and output noise of the band-pass
.include ../circuit/rutin_filter.spice
.include fullscale.inc

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
* trapezoidal integration rings on the held outputs, a constant +-60 pA from step to step
.option method=gear
* the filter's operating point can take more than the default 100 newton steps
.option itl1=2000
* KLU gives wrong .noise results
.option sparse

vdd vdd 0 {vdd}
vrange range 0 {range_level*vdd}
vk2 k2 0 {k2_level*vdd}
vk1 k1 0 {k1_level*vdd}
vk0 k0 0 {k0_level*vdd}
ven en 0 {vdd}

* ptat reference
bref vdd iref i = {iref27}*(temper+273.15)/300.15

* previous stage, two tones each peaking at fs_rms
erest rest 0 xdut.vq 0 1
isig1 rest src dc 0 ac 1 sin(0 {fs_rms} 11)
isig2 rest src dc 0 sin(0 {fs_rms} 12)
vsrc src iin 0
rsrc iin rest 10G

xdut vdd 0 iin iref range k2 k1 k0 en ilp ihp ibp inotch iap rutin_filter

* next stages, band-pass through a noiseless sense resistor far below its output resistance
vlp ilp 0 {vdd/2}
vhp ihp 0 {vdd/2}
rsense ibp ibps 1Meg noisy=0
vbp ibps 0 {vdd/2}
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

* per-device parts over the band, for the bias block's share
noise v(ibp,ibps) isig1 dec 100 0.5 50 1
setplot noise2
print all > twotone_summary.txt
setplot noise1
let onoise = onoise_spectrum
let rsense = @rsense[resistance]*unitvec(length(frequency))
wrdata twotone_noise.txt onoise rsense

* earlier results go, so that a failed transient leaves nothing to write
destroy all
save i(vbp)
tran 0.5m 2 0 0.5m
let bp = i(vbp)
wrdata twotone_tran.txt bp
.endc
.end
