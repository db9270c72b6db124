.subckt rutin_expander vdd vss vin iout vbn vbp vcn
* iout = i_n - i_p into a pin held near vdd/2
xmn an vin vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmnc a vcn an vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmp b vin vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16

* n half up to vdd, self-cascoded mirror
xma am a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmat a a am vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmo om a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmot iout a om vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=9.28 as=9.28 pd=33.16 ps=33.16

* p half down, cascoded out
xmb b b vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmq qm b vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmqc iout vcn qm vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
.ends rutin_expander
