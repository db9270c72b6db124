RUTIN multiplier/divider local loops against their current
.include ../circuit/rutin_bias.spice
.include ../circuit/rutin_oneshot.spice
.include ../circuit/rutin_muldiv.spice

.param vdd=1.8
.param iref27=150p

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
.option itl1=2000

vdd vdd 0 {vdd}
vrange range 0 0
vk2 k2 0 0
vk1 k1 0 {vdd}
vk0 k0 0 0
ven en 0 {vdd}

* ptat reference
bref vdd iref i = {iref27}*(temper+273.15)/300.15
xbias vdd 0 iref range k2 k1 k0 en vq vbn vbp vkn vkp vcn pre rutin_bias

* numerator and denominator currents as the cells deliver them, i1 = +-0.9*i2
* the level (i2 in units of I0) and the sign of i1 are sources, so that source stepping scales them too
vlevel level 0 2
vsign sign 0 1
bi2 i2 0 i = v(level)*{iref27}*(temper+273.15)/300.15
bi1 0 i1 i = 0.9*v(sign)*v(level)*{iref27}*(temper+273.15)/300.15
c1 i1 0 0.5p
c2 i2 0 0.5p
* the integrating node, held at its rest level
eout iout 0 vq 0 1
xdut vdd 0 i1 i2 iout vq vbn vbp rutin_muldiv

* wiring of the drawn core
cwsa xdut.sa 0 23f
cwsb xdut.sb 0 21f
cwda xdut.da 0 61f
cwdb xdut.db 0 61f

iina 0 xdut.sa dc 0 ac 1
iinb 0 xdut.sb dc 0 ac 0

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0

* at rest both quadrants follow; above it only the one that carries i1 does
foreach run 0 1 2 3 4 5 6 7
  if $run = 0
    set case = a2_pos
    set node = sa
  end
  if $run = 1
    alter iina acmag = 0
    alter iinb acmag = 1
    set case = b2_pos
    set node = sb
  end
  if $run = 2
    alter vsign dc = -1
    set case = b2_neg
    set node = sb
  end
  if $run = 3
    alter iina acmag = 1
    alter iinb acmag = 0
    set case = a2_neg
    set node = sa
  end
  if $run = 4
    alter vlevel dc = 60
    alter vsign dc = 1
    set case = a60
    set node = sa
  end
  if $run = 5
    alter vsign dc = -1
    alter iina acmag = 0
    alter iinb acmag = 1
    set case = b60
    set node = sb
  end
  if $run = 6
    alter vlevel dc = 600
    alter vsign dc = 1
    alter iina acmag = 1
    alter iinb acmag = 0
    set case = a600
    set node = sa
  end
  if $run = 7
    alter vsign dc = -1
    alter iina acmag = 0
    alter iinb acmag = 1
    set case = b600
    set node = sb
  end

  * earlier results go, so that a failed sweep leaves nothing to measure
  destroy all
  ac dec 100 1k 100meg
  let z = v(xdut.$node)
  let z_mag = mag(z)
  * Q of the pole pair from the phase slope at the impedance peak, Q = -(1/2) dphase/dln(f);
  * a right-half-plane pair turns the phase upward and the sign with it
  let q_phase = -0.5*real(frequency)*deriv(cph(z))
  meas ac f_peak max_at z_mag
  meas ac q_case find q_phase at=$&f_peak
  let q_{$case} = q_case
  let f_{$case}_hz = f_peak
  print q_{$case} f_{$case}_hz
  if $run = 0
    set q_high = "$&q_case"
    set q_low = "$&q_case"
  end
  if q_case > $q_high
    set q_high = "$&q_case"
  end
  if q_case < $q_low
    set q_low = "$&q_case"
  end
end
let q_max = $q_high
let q_min = $q_low
print q_max q_min
.endc
.end
