.subckt rutin_oneshot vdd vss range k2 k1 k0 nref byp rng
* each pin: a = not pin, c follows the pin and d follows a, each with a slow fall, and
* e = not c, f = not d; a term charges t from the fall of the pin, or of a, until e or f rises
* every gate is ratioed against a copy of iref from nref, so a slow ramp draws no more
* than that copy; limiters 4/4, about 0.8 iref, the delays' 1/4, about iref/6
* pfets 0.55/4: half the nodes rest low, and this bin of the kit's pfet leaks least from a
* low drain to its well, 0.01 pA at tt against 0.9 pA at 0.42/1
* range
xrap ra range vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xran ra range ras vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xral ras nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
* 50 fF emptied by about iref/6 past the reader's trip: 1.4 to 3.3 ms
xrcp rc ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xrcn rc ra rcs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xrcl rcs nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
xrcc rc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrep re rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xren re rc res vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xrel res nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xrdp rd range vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xrdn rd range rds vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xrdl rds nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
xrdc rd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrfp rf rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xrfn rf rd rfs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xrfl rfs nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
* terms, a pfet pair each
xrt1 rm range vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xrt2 t re rm vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xrt3 rn ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xrt4 t rf rn vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
* a fast rise kicks g, which drops a at once; a ramp slower than about 0.5 ms leaves g at
* vss under its bleed and is seen by its level alone
xrgc range rg sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrgb rg nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xrgn ra rg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2

* k2
xk2ap k2a k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk2an k2a k2 k2as vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk2al k2as nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk2cp k2c k2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk2cn k2c k2a k2cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk2cl k2cs nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
xk2cc k2c vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xk2ep k2e k2c vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk2en k2e k2c k2es vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk2el k2es nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk2dp k2d k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk2dn k2d k2 k2ds vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk2dl k2ds nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
xk2dc k2d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xk2fp k2f k2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk2fn k2f k2d k2fs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk2fl k2fs nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk2t1 k2m k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk2t2 t k2e k2m vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk2t3 k2n k2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk2t4 t k2f k2n vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk2gc k2 k2g sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xk2gb k2g nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk2gn k2a k2g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2

* k1
xk1ap k1a k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk1an k1a k1 k1as vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk1al k1as nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk1cp k1c k1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk1cn k1c k1a k1cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk1cl k1cs nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
xk1cc k1c vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xk1ep k1e k1c vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk1en k1e k1c k1es vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk1el k1es nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk1dp k1d k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk1dn k1d k1 k1ds vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk1dl k1ds nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
xk1dc k1d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xk1fp k1f k1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk1fn k1f k1d k1fs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk1fl k1fs nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk1t1 k1m k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk1t2 t k1e k1m vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk1t3 k1n k1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk1t4 t k1f k1n vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk1gc k1 k1g sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xk1gb k1g nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk1gn k1a k1g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2

* k0
xk0ap k0a k0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk0an k0a k0 k0as vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk0al k0as nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk0cp k0c k0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk0cn k0c k0a k0cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk0cl k0cs nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
xk0cc k0c vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xk0ep k0e k0c vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk0en k0e k0c k0es vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk0el k0es nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk0dp k0d k0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk0dn k0d k0 k0ds vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk0dl k0ds nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
xk0dc k0d vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xk0fp k0f k0d vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk0fn k0f k0d k0fs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xk0fl k0fs nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk0t1 k0m k0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk0t2 t k0e k0m vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk0t3 k0n k0a vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk0t4 t k0f k0n vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xk0gc k0 k0g sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xk0gb k0g nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
xk0gn k0a k0g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2

* range change, for the lead: the same terms as a gate
xgp1 gm1 range vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xgp2 rng re gm1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xgp3 gm2 ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xgp4 rng rf gm2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xgn1 rng range gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xgn2 rng re gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xgn3 gn ra gs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xgn4 gn rf gs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xgl gs nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16

* timer: t rides on its capacitor to vdd, iref/8 empties it
xtc t vdd sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* self-cascoded like the reference diode, so the copy holds at every corner
xtda tq nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=1.16 as=1.16 pd=5.16 ps=5.16
xtdb t nref tq vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
* t is read by an nfet against about iref/6 from a mirror, so the window ends at vdd - vgs:
* supply and threshold then offset the capacitor's and iref's corners
xxn x t xs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xxl xs nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
* x drops at once when t is charged; the pair carries nothing once x is low, and no more
* than the mirror as t falls at the end
xxf1 x t xf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xxf2 xf x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xxp x xg vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xxd xg xg vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
* mirror on only while the window is open
xxe xg xb xe vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xxm xe nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
* keeper holds x once the window has closed, cut by t as the timer is charged
xh1 xk t vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xh2 x xb xk vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xbp xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xbn xb x xbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xbl xbs nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16

* byp = not x, apart from xb so that the switch's gate stays off the keeper's loop
* pre is ored in at the bias block's switch: its nanosecond fall kicked this block's ratioed
* nodes past the rails, and the bias bench's time step collapsed there
xyp byp x vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=4 ad=0.32 as=0.32 pd=2.26 ps=2.26
xyn byp x ys vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xyl ys nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
.ends rutin_oneshot
