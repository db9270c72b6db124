RUTIN model parameters: weights of the summation block
.include ../../circuit/rutin_bias.spice
.include ../../circuit/rutin_oneshot.spice
.include ../../circuit/rutin_compressor.spice
.include ../../circuit/rutin_sp.spice
.include ../../circuit/rutin_sn.spice
.include ../../circuit/rutin_summer.spice
.include ../../circuit/rutin_expander.spice

.param vdd=1.8
.param iref27=150p
.param k2_level=0 k1_level=1 k0_level=0
.param drive_in=1 drive_bp=0 drive_lp=0

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
.option itl1=2000
.nodeset v(vin)=0.39 v(vbpin)=0.39 v(vlpin)=0.39 v(vhp)=0.39 v(vq)=0.39

vdd vdd 0 {vdd}
vrange range 0 0
vk2 k2 0 {k2_level*vdd}
vk1 k1 0 {k1_level*vdd}
vk0 k0 0 {k0_level*vdd}
ven en 0 {vdd}

bref vdd iref i = {iref27}*(temper+273.15)/300.15
xbias vdd 0 iref range k2 k1 k0 en vq vbn vbp vkn vkp vcn pre rutin_bias

* each input from a compressor like the filter's, so that s(v) = i/2 there
iin 0 vin dc 0 ac {drive_in}
ibpin 0 vbpin dc 0 ac {drive_bp}
ilpin 0 vlpin dc 0 ac {drive_lp}
xcin vin vbn vbp 0 rutin_compressor
xcbp vbpin vbn vbp 0 rutin_compressor
xclp vlpin vbn vbp 0 rutin_compressor
xdut vin vbpin vlpin vhp vbn vbp vkn vkp 0 rutin_summer
* the summer's output read by an expander, whose gain cancels in the ratios
xexp vdd 0 vhp iout vbn vbp vcn rutin_expander
vnext iout 0 {vdd/2}

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
* vectors go with each analysis' plot, so the responses are kept as strings
* 1 Hz, far below the summer node's pole
ac lin 1 1 1
let from_in = real(i(vnext))
* node gain from vin to vhp, 2 for exactly matched laws
let node_gain = real(v(vhp)/v(vin))
set node_gain = "$&node_gain"
set from_in = "$&from_in"
alterparam drive_in=0
alterparam drive_bp=1
reset
ac lin 1 1 1
let from_bp = real(i(vnext))
set from_bp = "$&from_bp"
alterparam drive_bp=0
alterparam drive_lp=1
reset
ac lin 1 1 1
let from_lp = real(i(vnext))
set from_lp = "$&from_lp"
* the summer node's lag on the low-pass path, at 100 Hz where it can be read; ideally 180 degrees
ac lin 1 100 100
let lp_phase_deg = 180/pi*cph(v(vhp)/v(vlpin))
let k_summer = -2*$from_bp/$from_in
let lp_weight = -2*$from_lp/$from_in
let summer_gain = $node_gain/2
print k_summer lp_weight summer_gain lp_phase_deg
.endc
.end
