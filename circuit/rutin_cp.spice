.subckt rutin_cp vin iout vbn vbp vcn vss
* iout sinks i_n + i_p = 2*I0*cosh from a node near vdd
xmn an vin vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmnc iout vcn an vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmp b vin vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16

* p half folded down
xmb b b vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmq qm b vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmqc iout vcn qm vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
.ends rutin_cp
