.subckt rutin_integrator vdd vss vin vout vq vbn vbp vcn pre
* i_c = 2*I0*sinh(vin/UT)/cosh(vout/UT)
xnum vin x vbn vbp vss rutin_sn
xden vout d vbn vbp vcn vss rutin_cp
xmd vdd vss x d vout vq vbn vbp rutin_muldiv

* integration capacitor, ten units, 7% more than 13 Hz at tt needs, to centre the corners on the tones
xc0 vout vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
xc1 vout vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
xc2 vout vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
xc3 vout vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
xc4 vout vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
xc5 vout vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
xc6 vout vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
xc7 vout vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
xc8 vout vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4
xc9 vout vss sky130_fd_pr__cap_mim_m3_1 w=70.4 l=70.4

* precharge: a diode pair ten times the unit settles vout to vq in about 1 ms
* a unit pair keeps pq at vq when off, so the small pass switch sees almost no vds
xun pq pq vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xup pq pq vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xpn pq gn vbn vss sky130_fd_pr__nfet_01v8 w=160 l=4 ad=92.8 as=92.8 pd=321.16 ps=321.16
xpp pq gp vbp vbp sky130_fd_pr__pfet_01v8 w=320 l=1 ad=185.6 as=185.6 pd=641.2 ps=641.2
xgn gn pre pq vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xgp gp pre pq vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xon gn preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xop gp pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
* minimum pass switch, so its junction leaks far less than the wide pair would
xt vout pre pq vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xin preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
xip preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.24 as=0.24 pd=2 ps=2
.ends rutin_integrator
