RUTIN two-tone IMD3, IMD2 and SNR of the band-pass against the modulation index
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0
* two-tone rms over I0, set for each transient by the loop below
.param m_level=0.47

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

* previous stage, two tones each peaking at m*I0 so that their rms is m*I0
* the tones come from a b source because I0 follows temper, which a sin source's amplitude cannot
erest rest 0 xdut.vq 0 1
isig rest src dc 0 ac 1
btones rest src i = {m_level*iref27}*(temper+273.15)/300.15*(sin(2*pi*11*time) + sin(2*pi*12*time))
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

noise v(ibp,ibps) isig dec 100 0.5 50
setplot noise1
let onoise = onoise_spectrum
let rsense = @rsense[resistance]*unitvec(length(frequency))
wrdata twotone_sweep_noise.txt onoise rsense

* m in hundredths; each level's earlier results go, so that a failed transient leaves no file
set stop = 2
foreach level 010 020 030 047 060 080 100 120 140
  destroy all
  let m = $level/100
  alterparam m_level = $&m
  reset
  save i(vbp)
  tran 0.5m $stop 0 0.5m
  let bp = i(vbp)
  * an aborted transient keeps the steps it took, so only one that reached its stop is written
  if time[length(time) - 1] >= $stop*(1 - 1e-6)
    wrdata twotone_sweep_tran_{$level}.txt bp
  end
end
.endc
.end
