RUTIN two-tone IMD3, IMD2 and output noise of the band-pass at RANGE=1
.include ../circuit/rutin_filter.spice
.include fullscale.inc

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0
* tones of the transient, set from this run's f0 ratio before it starts
.param f_low=11 f_high=12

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

* previous stage, two tones at the full scale of RANGE=1, which follows I0 up ten times
erest rest 0 xdut.vq 0 1
isig1 rest src dc 0 ac 1 sin(0 {10*fs_rms} {f_low})
isig2 rest src dc 0 sin(0 {10*fs_rms} {f_high})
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

* f0 at range low, then at range high, as the ac bench finds it
foreach run 0 1
  if $run = 1
    alterparam range_level=1
    reset
  end
  destroy all
  ac dec 500 1 2k
  let bp_db = db(i(vbp))
  meas ac bp_peak_db max bp_db
  let near_top = bp_peak_db - 0.1
  meas ac f_top_lo when bp_db=$&near_top rise=1
  meas ac f_top_hi when bp_db=$&near_top fall=1
  let f0 = sqrt(f_top_lo*f_top_hi)
  if $run = 0
    set f0_low = "$&f0"
  end
end

* the range-low plan scaled by the ratio: a 0.2 s window after 0.1 s of settling, so the
* low tone and the spacing round to 5 Hz and every product holds whole periods in the window
set start = 0.1
set stop = 0.3
let f0_ratio = f0/$f0_low
let tone_low_hz = nint(11*f0_ratio*($stop - $start))/($stop - $start)
let tone_high_hz = tone_low_hz + nint(f0_ratio*($stop - $start))/($stop - $start)
let band_low = 0.5*f0_ratio
let band_high = 50*f0_ratio
* the range-low bench's 0.5 ms maximum step, scaled
let step = 0.5m/nint(f0_ratio)
print f0_ratio tone_low_hz tone_high_hz
set ratio = "$&f0_ratio"
set tone_low = "$&tone_low_hz"
set tone_high = "$&tone_high_hz"
set band_low = "$&band_low"
set band_high = "$&band_high"
set step = "$&step"

destroy all
op
let offset_bp_mv = 1000*(v(xdut.cbp) - v(xdut.vq))
let offset_lp_mv = 1000*(v(xdut.clp) - v(xdut.vq))
print offset_bp_mv offset_lp_mv
let ratio = $ratio
let tone_low = $tone_low
let tone_high = $tone_high
let start = $start
let stop = $stop
let band_low = $band_low
let band_high = $band_high
wrdata twotone_r1_plan.txt ratio tone_low tone_high start stop band_low band_high

noise v(ibp,ibps) isig1 dec 100 $band_low $band_high
setplot noise1
let onoise = onoise_spectrum
let rsense = @rsense[resistance]*unitvec(length(frequency))
wrdata twotone_r1_noise.txt onoise rsense

* earlier results go, so that a failed transient leaves nothing to write
destroy all
alterparam f_low = $tone_low
alterparam f_high = $tone_high
reset
save i(vbp)
tran $step $stop 0 $step
let bp = i(vbp)
wrdata twotone_r1_tran.txt bp
.endc
.end
