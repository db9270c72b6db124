RUTIN integrator unity-gain frequency, fed from the bias block
.include ../circuit/rutin_bias.spice
.include ../circuit/rutin_oneshot.spice
.include ../circuit/rutin_compressor.spice
.include ../circuit/rutin_expander.spice
.include ../circuit/rutin_integrator.spice

.param vdd=1.8
.param iref27=150p

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
.option itl1=2000
.nodeset v(vin)=0.39 v(vout)=0.39 v(vq)=0.39

vdd vdd 0 {vdd}
vrange range 0 0
vk2 k2 0 0
vk1 k1 0 {vdd}
vk0 k0 0 0
ven en 0 {vdd}

* ptat reference
bref vdd iref i = {iref27}*(temper+273.15)/300.15
xbias vdd 0 iref range k2 k1 k0 en vq vbn vbp vkn vkp vcn pre rutin_bias

* The compressed nodes carry UT of unlike n and p halves, so a ratio of their voltages
* has no current scale. A compressor at the input and an expander at the output run their
* n and p halves at I0 and unit w/l like the integrator's own cells. The compressor has two
* units a half, so a source of twice the unit current makes the conversions cancel, and
* i_out = w_u/s with w_u = 2*I0/(C*UT), the f0 of the two-integrator loop.
iac 0 vin dc 0 ac 2
xcomp vin vbn vbp 0 rutin_compressor
xdut vdd 0 vin vout vq vbn vbp vcn pre rutin_integrator
xexp vdd 0 vout iout vbn vbp vcn rutin_expander
vnext iout 0 {vdd/2}

* a lossless integrator has no dc level of its own: the operating point holds vout at vq
* through 1e12 H, whose admittance at 13 Hz is 1e-6 of the capacitor's
lhold vout hold 1e12
ehold hold 0 vq 0 1

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
op
ac dec 400 0.5 500
let gain_db = db(i(vnext))
meas ac fu_hz when gain_db=0 cross=1
print fu_hz
.endc
.end
