.subckt rutin_bias vdd vss iref range k2 k1 k0 vq vbn vbp vkn vkp vcn pre
* reference diode, self-cascoded
* lower half a unit for matching, upper half 32 times its w/l so the lower one sits
* near 70 mV and every copy sees the same drain voltage
xra ia iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xrb iref iref ia vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=34.32 ps=34.32

* range copies, one unit always, nine more at range=1
xr0a ra0 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xr0b pm iref ra0 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=34.32 ps=34.32
xr1a ra1 iref vss vss sky130_fd_pr__nfet_01v8 w=72 l=8 nf=9 ad=41.76 as=41.76 pd=145.04 ps=145.04
xr1b rb1 iref ra1 vss sky130_fd_pr__nfet_01v8 w=288 l=1 nf=18 ad=83.52 as=83.52 pd=308.9 ps=308.9
* two long switches in series leak 0.05 pA at ff, 70 C; w=0.42 at l=20 fails the ss model check
xrs1 pm range rs vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.35 as=0.35 pd=2.36 ps=2.36
xrs2 rs range rb1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.35 as=0.35 pd=2.36 ps=2.36

* master diode, six i0/6 fingers like the k units
xpma pa pm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=8 nf=6 ad=27.84 as=27.84 pd=97.16 ps=97.16
xpmb pm pm pa vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=27.84 as=27.84 pd=97.16 ps=97.16
* pm starts below its final level at power-up, so the diode settles it at its own current.
* pulled down from vdd by I0 alone, the mirror's gate charge took 30 ms.
xcm pm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* vq and vcn, about 4*I0 down a stacked pair
* short pfet, the stack current sets only vbn's level
xpq vcn pm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=27.84 as=27.84 pd=97.16 ps=97.16
* unit diode, vcn one vgs above vq for the cells' cascodes
xqc vcn vcn vq vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
* w/l of 0.08 at 4*I0 sets vq; the 32/1 replicas then put vbn at 0.17 to 0.21 V
xq vq vq vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.93 as=0.93 pd=4.36 ps=4.36
* 5 pF, holds vq against line kicks
xcq vq vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vbn follower
* i0 source, six units
xpna na pm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=8 nf=6 ad=27.84 as=27.84 pd=97.16 ps=97.16
xpnb dn pm na vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=27.84 as=27.84 pd=97.16 ps=97.16
* unit replica
xrbn dn vq vbn vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
* w/l 0.1 keeps dn 0.1 V above vbn at light load at ff, and sinks 600*I0 at range=1
xfbn vbn dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.58 as=0.58 pd=3.16 ps=3.16
* 2 pF to vdd: dn starts high at power-up and the replica pulls it down quickly
xcbn dn vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* k bank for vkn, i0/6 units, one fixed, then 1, 2 and 4 behind one switch per bit
* units self-cascoded like the master diode; the switches sit at the output so that
* the off units' junctions stay off dk
xk0a kx0 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk0b dk pm kx0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk1a kx1 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk1b ky1 pm kx1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk2a kx2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk2b ky2 pm kx2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk3a kx3 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk3b ky2 pm kx3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk4a kx4 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk4b ky4 pm kx4 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk5a kx5 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk5b ky4 pm kx5 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk6a kx6 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk6b ky4 pm kx6 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk7a kx7 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xk7b ky4 pm kx7 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
* minimum switches, least junction and gidl on dk
xks1 dk k0b ky1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xks2 dk k1b ky2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xks4 dk k2b ky4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* vkn follower
* unit replica
xrkn dk vq vkn vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
* weaker than vbn's, so dk sits near the cells' drain level at K*I0
xfkn vkn dk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.35 as=0.35 pd=2.36 ps=2.36
* 2 pF to vdd, as for vbn
xckn dk vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* vbp follower, folded so that gp can sit anywhere up to vdd - 0.2 V
* w/l 20 sources 600*I0 at range=1 with 0.38 V left to vdd at ss, 1.62 V
xfbp vbp gp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=23.2 as=23.2 pd=81.16 ps=81.16
* unit replica in its own well
xrbp dp vq vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
* fold cascode, w/l 4 like the cells' cascodes so the sinks see their drain level
xcbp gp vcn dp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
* replica current = two unit sinks on vbn less one i0 source
xppa ga pm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=8 nf=6 ad=27.84 as=27.84 pd=97.16 ps=97.16
xppb gp pm ga vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=27.84 as=27.84 pd=97.16 ps=97.16
xsbp1 dp vq vbn vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xsbp2 dp vq vbn vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
* 3.9 pF to vdd, twice the 2 pF line load, keeps a light-loaded line from ringing
xcgp gp vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* vkp follower, folded at K*I0 so that its errors scale with K
xfkp vkp gk vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=23.2 as=23.2 pd=81.16 ps=81.16
xrkp dq vq vkp vkp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xckp gk vcn dq vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16
* replica current = two unit sinks on vkn less a second k bank
xskp1 dq vq vkn vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xskp2 dq vq vkn vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
* 2 pF only, as gk slews at K*I0 during start-up
xcgk gk vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xq0a qx0 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq0b gk pm qx0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq1a qx1 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq1b kz1 pm qx1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq2a qx2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq2b kz2 pm qx2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq3a qx3 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq3b kz2 pm qx3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq4a qx4 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq4b kz4 pm qx4 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq5a qx5 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq5b kz4 pm qx5 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq6a qx6 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq6b kz4 pm qx6 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq7a qx7 pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xq7b kz4 pm qx7 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
xqs1 gk k0b kz1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xqs2 gk k1b kz2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xqs4 gk k2b kz4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* code inverters, l=1 for low leakage
xi0n k0b k0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi0p k0b k0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi1n k1b k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi1p k1b k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi2n k2b k2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi2p k2b k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* precharge timer
* t rides up with vdd on its capacitor, then iref/4 discharges 0.69 pF in about 33 ms
xct t vdd sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xtd t iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=1.16 as=1.16 pd=5.16 ps=5.16
* first stage limited to I0/6, so the slow ramp on t draws no crossover current
xtn u t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xtp u pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
* snap and hold: t is pulled to vss and u to vdd, no static current afterwards
xtf t u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xtu u pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xon pre u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xop pre u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
.ends rutin_bias
