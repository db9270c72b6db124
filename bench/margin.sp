rutin_bias line drivers: loop gain under load and the lines' dc move
.include ../circuit/rutin_bias.spice
.include ../circuit/rutin_oneshot.spice
.param vdd=1.8
.param rng=0 c2=0 c1=1 c0=0

vsup vdd 0 {vdd}
vref vdd vri 0
biref vri iref i = 150p*(temper+273.15)/300.15
vrange range 0 {rng*vdd}
vk2 k2 0 {c2*vdd}
vk1 k1 0 {c1*vdd}
vk0 k0 0 {c0*vdd}
xdut vdd 0 iref range k2 k1 k0 vdd vq vbn vbp vkn vkp vcn pre rutin_bias

* idle loads as in bench/bias.sp, each line's current through its own meter
evr vrr 0 vq 0 1
rvr vrr vr 1g
cvr vr 0 1p
vmid mid 0 {vdd/2}
vln vbn sbn 0
xln cn vr sbn 0 sky130_fd_pr__nfet_01v8 w=480 l=4 ad=278.4 as=278.4 pd=961.16 ps=961.16
xlnc mid vcn cn 0 sky130_fd_pr__nfet_01v8 w=240 l=2 ad=139.2 as=139.2 pd=481.16 ps=481.16
xlpd bp bp sbn 0 sky130_fd_pr__nfet_01v8 w=480 l=4 ad=278.4 as=278.4 pd=961.16 ps=961.16
vlp sbp vbp 0
xlp bp vr sbp sbp sky130_fd_pr__pfet_01v8 w=960 l=1 ad=556.8 as=556.8 pd=1921.16 ps=1921.16
vlk vkn skn 0
xlk ck vr skn 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=37.12 as=37.12 pd=129.16 ps=129.16
xlkc mid vcn ck 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=18.56 as=18.56 pd=65.16 ps=65.16
xlqd bq bq skn 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=37.12 as=37.12 pd=129.16 ps=129.16
vlq skp vkp 0
xlq bq vr skp skp sky130_fd_pr__pfet_01v8 w=128 l=1 ad=74.24 as=74.24 pd=257.16 ps=257.16
cln vbn 0 2p
clk vkn 0 2p
clp vbp 0 2p
clq vkp 0 2p

* extra load, halves whose gates are held in ac: each unit's source conductance is its
* current over UT, as in the filter, and the diode beside it sets the current at dc
ebn ybn0 0 vbn 0 1
rbn ybn0 ybn 1
cbn ybn 0 1k
ixbn vdd gbn dc 10p
xdbn gbn gbn ybn 0 sky130_fd_pr__nfet_01v8 w=480 l=4 ad=278.4 as=278.4 pd=961.16 ps=961.16
xxbn mid gbn vbn 0 sky130_fd_pr__nfet_01v8 w=480 l=4 ad=278.4 as=278.4 pd=961.16 ps=961.16
ekn ykn0 0 vkn 0 1
rkn ykn0 ykn 1
ckn ykn 0 1k
ixkn vdd gkn dc 10p
xdkn gkn gkn ykn 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=37.12 as=37.12 pd=129.16 ps=129.16
xxkn mid gkn vkn 0 sky130_fd_pr__nfet_01v8 w=64 l=4 ad=37.12 as=37.12 pd=129.16 ps=129.16
ebp ybp0 0 vbp 0 1
rbp ybp0 ybp 1
cbp ybp 0 1k
ixbp gbp 0 dc 10p
xdbp gbp gbp ybp ybp sky130_fd_pr__pfet_01v8 w=960 l=1 ad=556.8 as=556.8 pd=1921.16 ps=1921.16
xxbp mid gbp vbp vbp sky130_fd_pr__pfet_01v8 w=960 l=1 ad=556.8 as=556.8 pd=1921.16 ps=1921.16
ekp ykp0 0 vkp 0 1
rkp ykp0 ykp 1
ckp ykp 0 1k
ixkp gkp 0 dc 10p
xdkp gkp gkp ykp ykp sky130_fd_pr__pfet_01v8 w=128 l=1 ad=74.24 as=74.24 pd=257.16 ps=257.16
xxkp mid gkp vkp vkp sky130_fd_pr__pfet_01v8 w=128 l=1 ad=74.24 as=74.24 pd=257.16 ps=257.16

* ac current into one line at a time
ibn 0 vbn dc 0 ac 0
ikn 0 vkn dc 0 ac 0
ibp 0 vbp dc 0 ac 0
ikp 0 vkp dc 0 ac 0

* the driver's own loop held in ac by 1 kF on its nodes; the loop gain is then
* t = z0/z - 1 (blackman), z the line's impedance closed and z0 held, at one operating point
chbn xdut.dn 0 1f
chkn xdut.dk 0 1f
chbp xdut.gp 0 1f
chkp xdut.gk 0 1f

.control
set num_threads=1
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
save v(vbn) v(vkn) v(vbp) v(vkp) i(vln) i(vlk) i(vlp) i(vlq) v(xdut.ovl)
* worst margin, idle currents, idle levels and dc moves of vbn, vkn, vbp, vkp
let pmw = vector(4)*0 + 360
let ok = 0
let idle = vector(4)*0
let lv1 = vector(4)*0
let mv10 = vector(4)*0
let mv100 = vector(4)*0
* flag: highest level at idle, lowest at ten and a hundred times
let ovlv = vector(3)*0
let ovlv[1] = 9
let ovlv[2] = 9
set lines = ( bn kn bp kp )
foreach r 0 1
  foreach code 0 2 7
    let c2v = floor($code/4)
    let c1v = floor(($code - 4*c2v)/2)
    let c0v = $code - 4*c2v - 2*c1v
    alterparam rng = $r
    alterparam c2 = $&c2v
    alterparam c1 = $&c1v
    alterparam c0 = $&c0v
    reset
    let const.ok = 0
    op
    let const.ok = length(v(vbn))
    if const.ok = 0
      echo "margin: no operating point at r=$r code=$code"
      quit 1
    end
    let const.idle[0] = abs(i(vln))
    let const.idle[1] = abs(i(vlk))
    let const.idle[2] = abs(i(vlp))
    let const.idle[3] = abs(i(vlq))
    let const.lv1[0] = v(vbn)
    let const.lv1[1] = v(vkn)
    let const.lv1[2] = v(vbp)
    let const.lv1[3] = v(vkp)
    setplot const
    destroy all
    foreach m 1 10 100
      * the extra load carries m - 1 times the idle current at dc, a trickle at m = 1
      let xs = const.idle*($m - 1) + 10p
      let xa = xs[0]
      let xb = xs[1]
      let xc = xs[2]
      let xd = xs[3]
      alter ixbn dc = $&xa
      alter ixkn dc = $&xb
      alter ixbp dc = $&xc
      alter ixkp dc = $&xd
      let const.ok = 0
      op
      let const.ok = length(v(vbn))
      if const.ok = 0
        echo "margin: no operating point at r=$r code=$code x$m"
        quit 1
      end
      let vm = vector(4)*0
      let vm[0] = v(vbn)
      let vm[1] = v(vkn)
      let vm[2] = v(vbp)
      let vm[3] = v(vkp)
      let dv = 1000*abs(vm - const.lv1)
      let vo = v(xdut.ovl)
      if $m = 1
        if vo > const.ovlv[0]
          let const.ovlv[0] = vo
        end
      end
      if $m = 10
        if vo < const.ovlv[1]
          let const.ovlv[1] = vo
        end
      end
      if $m = 100
        if vo < const.ovlv[2]
          let const.ovlv[2] = vo
        end
      end
      let li = 0
      while li < 4
        if $m = 10
          if dv[li] > const.mv10[li]
            let const.mv10[li] = dv[li]
          end
        end
        if $m = 100
          if dv[li] > const.mv100[li]
            let const.mv100[li] = dv[li]
          end
        end
        let li = li + 1
      end
      echo "load r=$r code=$code x$m: ovl $&vo v"
      setplot const
      destroy all
      let li = 0
      foreach ln $lines
        alter i{$ln} acmag = 1
        let const.ok = 0
        ac dec 10 1 10meg
        let const.ok = length(v(vbn))
        if const.ok = 0
          echo "margin: no operating point at r=$r code=$code x$m, v$ln"
          quit 1
        end
        set pz = $curplot
        alter ch{$ln} capacitance = 1k
        setplot const
        let const.ok = 0
        ac dec 10 1 10meg
        let const.ok = length(v(vbn))
        if const.ok = 0
          echo "margin: no operating point at r=$r code=$code x$m, v$ln"
          quit 1
        end
        set pz0 = $curplot
        let t = v{$ln}/{$pz}.v{$ln} - 1
        let tdb = db(t)
        let tph = 180/pi*cph(t)
        * a negative feedback loop starts near 0 or -90 degrees
        let tph = tph - 360*floor((tph[0] + 180)/360)
        let pm = 180
        let ntop = length(tdb) - 1
        if tdb[ntop] > 0
          * gain above 1 at the top of the sweep: no margin can be read
          let pm = -180
        end
        if vecmax(tdb) > 0 & tdb[ntop] < 0
          meas ac fc when tdb=0 fall=last
          meas ac phc find tph at=fc
          let pm = 180 + phc
        end
        if pm < const.pmw[li]
          let const.pmw[li] = pm
        end
        echo "margin v$ln r=$r code=$code x$m: $&pm deg at $&fc hz"
        alter i{$ln} acmag = 0
        alter ch{$ln} capacitance = 1f
        setplot const
        destroy all
        let li = li + 1
      end
    end
  end
end
let pm_vbn_deg = pmw[0]
let pm_vkn_deg = pmw[1]
let pm_vbp_deg = pmw[2]
let pm_vkp_deg = pmw[3]
let move10_mv = vecmax(mv10)
let move100_mv = vecmax(mv100)
let move10_vbn_mv = mv10[0]
let move10_vkn_mv = mv10[1]
let move10_vbp_mv = mv10[2]
let move10_vkp_mv = mv10[3]
let move100_vbn_mv = mv100[0]
let move100_vkn_mv = mv100[1]
let move100_vbp_mv = mv100[2]
let move100_vkp_mv = mv100[3]
print pm_vbn_deg pm_vkn_deg pm_vbp_deg pm_vkp_deg
print move10_mv move100_mv
let ovl_idle_v = ovlv[0]
let ovl_10x_v = ovlv[1]
let ovl_100x_v = ovlv[2]
print ovl_idle_v ovl_10x_v ovl_100x_v
print move10_vbn_mv move10_vkn_mv move10_vbp_mv move10_vkp_mv
print move100_vbn_mv move100_vkn_mv move100_vbp_mv move100_vkp_mv
.endc
.end
