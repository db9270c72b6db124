RUTIN model parameters: unit laws of the compressor and an expander
.include ../../circuit/rutin_bias.spice
.include ../../circuit/rutin_oneshot.spice
.include ../../circuit/rutin_compressor.spice
.include ../../circuit/rutin_expander.spice

.param vdd=1.8
.param iref27=150p

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
.option itl1=2000
.nodeset v(vin)=0.39 v(vq)=0.39

vdd vdd 0 {vdd}
vrange range 0 0
vk2 k2 0 0
vk1 k1 0 {vdd}
vk0 k0 0 0
ven en 0 {vdd}

* ptat reference, its current read in vref
vref vdd vri 0
bref vri iref i = {iref27}*(temper+273.15)/300.15
xbias vdd 0 iref range k2 k1 k0 en vq vbn vbp vkn vkp vcn pre rutin_bias

* the compressor's node also drives the summer's S+ gates, which draw no current
* drive swept on a log scale, as the law is a logarithm: u = +-1 gives +-32 I0, u = +-0.05 about 0.02 I0
vu u 0 0
bsig 0 drive i = {iref27}*(temper+273.15)/300.15*sgn(v(u))*(exp(abs(v(u))*ln(641)) - 1)/20
vdrive drive vin 0
xcomp vin vbn vbp 0 rutin_compressor
xexp vdd 0 vin iout vbn vbp vcn rutin_expander
vnext iout 0 {vdd/2}

.control
set wr_vecnames
set wr_singlescale
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
op
let iref_a = i(vref)
print iref_a

dc vu -1 1 0.05
let iin = i(vdrive)
let x = v(vin) - v(vq)
let iout = i(vnext)
wrdata slopes_dc.txt iin x iout
.endc
.end
