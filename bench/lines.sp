RUTIN bias lines under the filter's load against an unloaded bias block
.include ../circuit/rutin_filter.spice

.param vdd=1.8
.param iref27=150p
.param range_level=0 k2_level=0 k1_level=1 k0_level=0

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
* the filter's operating point can take more than the default 100 newton steps
.option itl1=2000

vdd vdd 0 {vdd}
vrange range 0 {range_level*vdd}
vk2 k2 0 {k2_level*vdd}
vk1 k1 0 {k1_level*vdd}
vk0 k0 0 {k0_level*vdd}
ven en 0 {vdd}

* ptat reference, one for each bias block
bref vdd iref i = {iref27}*(temper+273.15)/300.15
bfree vdd fref i = {iref27}*(temper+273.15)/300.15

* previous stage, idle
erest rest 0 xdut.vq 0 1
isig rest src dc 0
vsrc src iin 0
rsrc iin rest 10G

xdut vdd 0 iin iref range k2 k1 k0 en ilp ihp ibp inotch iap rutin_filter

* next stages
vlp ilp 0 {vdd/2}
vhp ihp 0 {vdd/2}
vbp ibp 0 {vdd/2}
vnotch inotch 0 {vdd/2}
vap iap 0 {vdd/2}

* the same bias block with nothing on its lines
xfree vdd 0 fref range k2 k1 k0 en fvq fvbn fvbp fvkn fvkp fvcn fpre rutin_bias

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0

* each line's error is the change of a unit's gate drive from vq, loaded minus unloaded;
* the filtered reference's error is its offset from vq
foreach run 0 1 2
  if $run = 1
    alterparam range_level=1
    reset
  end
  if $run = 2
    alterparam range_level=0
    alterparam iref27=57.69p
    reset
  end
  op
  let bn = 1000*((v(xdut.vq) - v(xdut.vbn)) - (v(fvq) - v(fvbn)))
  let bp = 1000*((v(xdut.vbp) - v(xdut.vq)) - (v(fvbp) - v(fvq)))
  let kn = 1000*((v(xdut.vq) - v(xdut.vkn)) - (v(fvq) - v(fvkn)))
  let kp = 1000*((v(xdut.vkp) - v(xdut.vq)) - (v(fvkp) - v(fvq)))
  let vqf = 1000*(v(xdut.xbias.vqf) - v(xdut.vq))
  if $run = 0
    let vqf_err_mv = vqf
    print vqf_err_mv
    let vbn_err_mv = bn
    let vbp_err_mv = bp
    let vkn_err_mv = kn
    let vkp_err_mv = kp
    print vbn_err_mv vbp_err_mv vkn_err_mv vkp_err_mv
  end
  if $run = 1
    let vqf_err_r1_mv = vqf
    print vqf_err_r1_mv
    let vbn_err_r1_mv = bn
    let vbp_err_r1_mv = bp
    let vkn_err_r1_mv = kn
    let vkp_err_r1_mv = kp
    print vbn_err_r1_mv vbp_err_r1_mv vkn_err_r1_mv vkp_err_r1_mv
  end
  if $run = 2
    let worst = abs(bn)
    if abs(bp) > worst
      let worst = abs(bp)
    end
    if abs(kn) > worst
      let worst = abs(kn)
    end
    if abs(kp) > worst
      let worst = abs(kp)
    end
    let line_err_5hz_mv = worst
    print line_err_5hz_mv
  end
end
.endc
.end
