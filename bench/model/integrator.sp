RUTIN model parameters: integrator unity-gain frequency and leakage offset
.include ../../circuit/rutin_bias.spice
.include ../../circuit/rutin_oneshot.spice
.include ../../circuit/rutin_compressor.spice
.include ../../circuit/rutin_expander.spice
.include ../../circuit/rutin_integrator.spice

.param vdd=1.8
.param iref27=150p
.param offset=0

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
.option itl1=2000
.nodeset v(vin)=0.39 v(vout)=0.39 v(vq)=0.39

vdd vdd 0 {vdd}
vrange range 0 0
vk2 k2 0 0
vk1 k1 0 {vdd}
vk0 k0 0 0
ven en 0 {vdd}

bref vdd iref i = {iref27}*(temper+273.15)/300.15
xbias vdd 0 iref range k2 k1 k0 en vq vbn vbp vkn vkp vcn pre rutin_bias

* compressor in, expander out, as in the integrator's own sign-off bench
iac 0 vin dc 0 ac 2
xcomp vin vbn vbp 0 rutin_compressor
xdut vdd 0 vin vout vq vbn vbp vcn pre rutin_integrator
xexp vdd 0 vout iout vbn vbp vcn rutin_expander
vnext iout 0 {vdd/2}

* vout held at vq, or offset from it, through 1e12 H; the current that the hold takes at the operating point
* is what the integrator's own devices put on its capacitor
lhold vout held 1e12
vheld held hold {offset}
ehold hold 0 vq 0 1

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
op
let leak_a = i(lhold)
print leak_a
ac dec 400 0.5 500
let gain_db = db(i(vnext))
meas ac fu_hz when gain_db=0 cross=1
* the same read as node voltages, free of the expander's gain: both nodes follow one law
let ratio_db = db(v(vout)/v(vin))
meas ac fu_node_hz when ratio_db=0 cross=1
* an ideal integrator is at -90 degrees; the lag beyond it comes from the nodes inside the cells
let phase_deg = 180/pi*cph(v(vout)/v(vin))
meas ac fu_phase_deg find phase_deg at=fu_node_hz
print fu_hz fu_node_hz fu_phase_deg

* the gain at states held off vq, read through the expander as in the filter: an exact
* pair of laws keeps it flat, so its shape gives the cosh cell's own law
foreach mv 100 070 035
  alterparam offset=-0.$mv
  reset
  destroy all
  ac dec 100 4 60
  let gain_db = db(i(vnext))
  meas ac fu_m{$mv}_hz when gain_db=0 cross=1
  print fu_m{$mv}_hz
end
foreach mv 035 070 100
  alterparam offset=0.$mv
  reset
  destroy all
  ac dec 100 4 60
  let gain_db = db(i(vnext))
  meas ac fu_p{$mv}_hz when gain_db=0 cross=1
  print fu_p{$mv}_hz
end
.endc
.end
