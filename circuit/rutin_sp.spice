.subckt rutin_sp vin iout vbn vbp vss
* every drain rests near vq, as in the line replicas, so no cascode is needed
xmn a vin vbn vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmp b vin vbp vbp sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16

* n half sourced at iout
xma a a vbp vbp sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmo iout a vbp vbp sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16

* p half sunk at iout
xmb b b vbn vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmq iout b vbn vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
.ends rutin_sp
