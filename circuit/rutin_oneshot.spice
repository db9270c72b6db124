.subckt rutin_oneshot vdd vss range k2 k1 k0 pre nref byp
* edge rectifiers, one a pin: its node is kicked by the pin through 50 fF,
* a rising pin dumps the node into p, a falling pin refills it from n
* pfets short, their threshold is lowest at l=0.25
xrp ar range n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.24 as=0.24 pd=2 ps=2
xrn ar range p vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xrc range ar sky130_fd_pr__cap_mim_m3_1 w=5 l=5
x2p a2 k2 n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.24 as=0.24 pd=2 ps=2
x2n a2 k2 p vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
x2c k2 a2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
x1p a1 k1 n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.24 as=0.24 pd=2 ps=2
x1n a1 k1 p vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
x1c k1 a1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
x0p a0 k0 n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.24 as=0.24 pd=2 ps=2
x0n a0 k0 p vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
x0c k0 a0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* n diode
xdn n n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.24 as=0.24 pd=2 ps=2
* reverse diode, brings n back from rising kicks
xdr n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.24 as=0.24 pd=2 ps=2
* dip of n into p, wide: half of vdd is a weak dip at ss
xnp p n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=9.28 as=9.28 pd=33.16 ps=33.16
* p diode, long so nA lift p
xdp p p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.24 as=0.24 pd=2 ps=2
* bleed, about iref: leakage into p stops here
xpb p nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
* p copies onto r and x
xpr r p vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=9.28 as=9.28 pd=33.16 ps=33.16
xpx x p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
* 0.4 to 1 uA: the diodes' slow tails never reach r
xpu r vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.24 as=0.24 pd=2 ps=2
* reset, a few uA: no supply spike
xmc t r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* timer: t rides on its capacitor to vdd, iref/9 empties 0.44 pF
xct t vdd sky130_fd_pr__cap_mim_m3_1 w=14.9 l=14.9
xmd t nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=1.16 as=1.16 pd=5.16 ps=5.16
* first stage limited to about iref, so the slow ramp on t draws no crossover current
xtp x t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.24 as=0.24 pd=2 ps=2
xtn x t s vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xts s nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
* snap, weaker than the reset
xtf t x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.24 as=0.24 pd=2 ps=2

* byp = pre or not x
xip xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xin xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xop1 o pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xop2 bn xb o vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xon1 bn pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xon2 bn xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
* 0.2 pF: a sharp rise of bn as pre fell stalled ngspice's time step in the filter
xcb bn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xbp byp bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xbn byp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
.ends rutin_oneshot
