.subckt rutin_bias vdd vss iref range k2 k1 k0 en vq vbn vbp vkn vkp vcn pre
* reference input, opened while en is low so the reference source draws nothing
xen iref en ir vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
xenr ir enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* reference diode, self-cascoded
* lower half 16/16: at 8/8 its offset, and its copy's, each spread f0 by 1%
* upper half 32 times its w/l so the lower one sits near 70 mV and every copy sees the
* same drain voltage
xra ia ir vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16
xrb ir ir ia vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=34.32 ps=34.32

* range copies, one unit always, nine more at range=1
xr0a ra0 ir vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16
xr0b pm ir ra0 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=34.32 ps=34.32
xr1a ra1 ir vss vss sky130_fd_pr__nfet_01v8 w=144 l=16 nf=9 ad=83.52 as=83.52 pd=289.16 ps=289.16
xr1b rb1 ir ra1 vss sky130_fd_pr__nfet_01v8 w=288 l=1 nf=18 ad=83.52 as=83.52 pd=308.9 ps=308.9
* pfet switch: an nfet there sits a body-raised threshold below pm, and Newton could not
* find the range=1 operating point through it
xrs rb1 rangeb pm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=2.32 as=2.32 pd=9.16 ps=9.16

* master diode, six i0/6 fingers like the k units
xpma pa pm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=8 nf=6 ad=27.84 as=27.84 pd=97.16 ps=97.16
xpmb pm pm pa vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=27.84 as=27.84 pd=97.16 ps=97.16
* mirror off with en low
xenm pm en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
* pm starts below its final level at power-up, so the diode settles it at its own current.
* pulled down from vdd by I0 alone, the mirror's gate charge took 30 ms.
xcm pm vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* leakage replica: n+ junctions of 2.75 unit drains on pm, gate off, no channel current.
* it adds to I0 what the line replicas and the cosh cascodes lose to their junctions,
* which held f0 7% low at the 5 Hz setting at 70 C
xlk pm vss pm vss sky130_fd_pr__nfet_01v8 w=22 l=1 ad=12.76 as=12.76 pd=45.6 ps=45.6

* vq and vcn, about 4*I0 down a stacked pair
* short pfet, the stack current sets only vbn's level
xpq vcn pm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=27.84 as=27.84 pd=97.16 ps=97.16
* unit diode, vcn one vgs above vq for the cells' cascodes
xqc vcn vcn vq vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
* w/l of 0.08 at 4*I0 sets vq; the 16/4 replicas then put vbn near 0.15 V
xq vq vq vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=20 ad=0.93 as=0.93 pd=4.36 ps=4.36
* 5 pF, holds vq against line kicks
xcq vq vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* filtered vq for the followers, corner near 0.4 Hz
* nfets in an isolated pwell on vq, so no junction on vqf sees a voltage and leaks
xrf vqf gr vq vq sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.35 as=0.35 pd=2.36 ps=2.36
* gr sits one vgs above vq at i0/6; xrf has 1/40 of its w/l, about 40 gohm near zero vds
xgr gr gr vq vq sky130_fd_pr__nfet_01v8 w=4 l=3.3 ad=2.32 as=2.32 pd=9.16 ps=9.16
xga gx pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xgb gr pm gx vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=4.64 as=4.64 pd=17.16 ps=17.16
* 10 pF
xcf vqf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* bypass while pre is high and after every mode edge
xos vdd vss range k2 k1 k0 pre ir byp rutin_oneshot
xbyp vqf byp vq vq sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* i0 diode for the followers' level shifters
xnda ndx pm vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=8 nf=6 ad=27.84 as=27.84 pd=97.16 ps=97.16
xndb nd pm ndx vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=27.84 as=27.84 pd=97.16 ps=97.16
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16

* vbn follower, four units so its own noise is a quarter of one unit's
* 4*i0 source
xpna na pm vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=8 nf=24 ad=111.36 as=111.36 pd=385.16 ps=385.16
xpnb dn pm na vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=24 ad=111.36 as=111.36 pd=385.16 ps=385.16
* replica units, gates on the filtered vq
xrbn1 rn vqf vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xrbn2 rn vqf vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xrbn3 rn vqf vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xrbn4 rn vqf vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
* cascode holds the replicas' drains near vq at every load: 4*i0 in w/l 1 matches xqc
xcbn dn vcn rn vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xfbn vbn fn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=2.32 as=2.32 pd=9.16 ps=9.16
* source follower lifts dn one vgs above fn, so the cascode keeps its headroom from the
* 5 Hz setting at ff, 70 C up to range=1 at ss, 1.62 V; dn low turns it and xfbn off
xsfn vdd dn fn vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=1.16 as=1.16 pd=5.16 ps=5.16
* i0 sink, so its pole sits near 3 kHz, above the loop's crossover
xsin fn nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
* 8 pF to vdd: dn starts high at power-up and the replicas pull it down quickly
xcdn dn vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* k bank for vkn, 4*i0/6 units, one fixed, then 1, 2 and 4 behind one switch per bit
* units self-cascoded like the master diode; the switches sit at the output so that
* the off units' junctions stay off dk
xk0a kx0 pm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk0b dk pm kx0 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk1a kx1 pm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk1b ky1 pm kx1 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk2a kx2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk2b ky2 pm kx2 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk3a kx3 pm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk3b ky2 pm kx3 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk4a kx4 pm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk4b ky4 pm kx4 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk5a kx5 pm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk5b ky4 pm kx5 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk6a kx6 pm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk6b ky4 pm kx6 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk7a kx7 pm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=8 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xk7b ky4 pm kx7 vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
* minimum switches, least junction and gidl on dk
xks1 dk k0b ky1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xks2 dk k1b ky2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xks4 dk k2b ky4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* vkn follower, as vbn's at k*i0
xrkn1 rk vqf vkn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xrkn2 rk vqf vkn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xrkn3 rk vqf vkn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xrkn4 rk vqf vkn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xckn dk vcn rk vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xfkn vkn fk vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=1.16 as=1.16 pd=5.16 ps=5.16
xsfk vdd dk fk vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=1.16 as=1.16 pd=5.16 ps=5.16
xsik fk nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
* 4 pF to vdd, as for vbn at half the current
xcdk dk vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* vbp follower, folded so that gp can sit anywhere up to vdd - 0.2 V
* w/l 20 sources 600*I0 at range=1 with 0.38 V left to vdd at ss, 1.62 V
xfbp vbp gp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=23.2 as=23.2 pd=81.16 ps=81.16
* replica units in their own well, gates on the filtered vq
xrbp1 dp vqf vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xrbp2 dp vqf vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xrbp3 dp vqf vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xrbp4 dp vqf vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
* fold cascode at 2*i0, w/l 0.5 like xqc at its current, so dp sits near vq
xcbp gp vcn dp vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=2.32 as=2.32 pd=9.16 ps=9.16
* replica current = six unit sinks on vbn less a 2*i0 source
xppa ga pm vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=8 nf=12 ad=55.68 as=55.68 pd=193.16 ps=193.16
xppb gp pm ga vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=55.68 as=55.68 pd=193.16 ps=193.16
xsbp1 dp vqf vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xsbp2 dp vqf vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xsbp3 dp vqf vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xsbp4 dp vqf vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xsbp5 dp vqf vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xsbp6 dp vqf vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
* 8 pF to vdd keeps a light-loaded line from ringing
xcgp gp vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* vkp follower, folded at k*i0 so that its errors scale with k
xfkp vkp gk vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=23.2 as=23.2 pd=81.16 ps=81.16
xrkp1 dq vqf vkp vkp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xrkp2 dq vqf vkp vkp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xrkp3 dq vqf vkp vkp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xrkp4 dq vqf vkp vkp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xckp gk vcn dq vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=2.32 as=2.32 pd=9.16 ps=9.16
* replica current = six unit sinks on vkn less a second k bank at twice the unit
xskp1 dq vqf vkn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xskp2 dq vqf vkn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xskp3 dq vqf vkn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xskp4 dq vqf vkn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xskp5 dq vqf vkn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xskp6 dq vqf vkn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
* 4 pF, as gk slews at k*i0 during start-up
xcgk gk vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xq0a qx0 pm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq0b gk pm qx0 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq1a qx1 pm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq1b kz1 pm qx1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq2a qx2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq2b kz2 pm qx2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq3a qx3 pm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq3b kz2 pm qx3 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq4a qx4 pm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq4b kz4 pm qx4 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq5a qx5 pm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq5b kz4 pm qx5 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq6a qx6 pm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq6b kz4 pm qx6 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq7a qx7 pm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xq7b kz4 pm qx7 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=9.28 as=9.28 pd=33.16 ps=33.16
xqs1 gk k0b kz1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xqs2 gk k1b kz2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xqs4 gk k2b kz4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* code, range and enable inverters, l=1 for low leakage
xirn rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xirp rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi0n k0b k0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi0p k0b k0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi1n k1b k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi1p k1b k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi2n k2b k2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xi2p k2b k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* precharge timer and restore
* t is held at vdd while en is low, then
* a copy of the mirror's own I0 discharges 0.69 pF, so pre cannot fall before the mirror conducts
xct t vdd sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
* I0/4, 33 ms at range=0 and 3.3 ms at range=1, where every loop is ten times faster
xtd t nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=1.16 as=1.16 pd=5.16 ps=5.16
* first stage limited to I0/6, so the slow ramp on t draws no crossover current
xtn u t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xtp u pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
* snap and hold: t is pulled to vss and u to vdd, no static current afterwards
xtf t u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xtu u pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xon pre u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xop pre u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* drivers off with en low, so the lines float and no half conducts
xedn dn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xefn fn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xedk dk enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xefk fk enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xegp gp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xegk gk en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2

* restart = not en, or a range edge, or an overload
xr1 r1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xr2 r2 rng r1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xr3 rsb ovl r2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xr4 rsb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xr5 rsb rng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xr6 rsb ovl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xr7 rs rsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xr8 rs rsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
* both overpower the latch's minimum keepers
xrt t rsb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=1.16 as=1.16 pd=5.16 ps=5.16
xru u rs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.58 as=0.58 pd=3.16 ps=3.16

* the restart gate's range-edge and overload inputs are held low: neither the change
* detector nor the overload flag is in this design yet
xtie1 rng vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xtie2 ovl vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
.ends rutin_bias
