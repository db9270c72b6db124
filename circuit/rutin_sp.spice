.subckt rutin_sp vin iout vbn vbp vss
* every drain rests near vq, as in the line replicas, so no cascode is needed
* four unit areas at unit w/l against gain mismatch, as in the compressor
xmn a vin vbn vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmp b vin vbp vbp sky130_fd_pr__pfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16

* n half sourced at iout
xma a a vbp vbp sky130_fd_pr__pfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmo iout a vbp vbp sky130_fd_pr__pfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16

* p half sunk at iout
xmb b b vbn vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmq iout b vbn vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16
.ends rutin_sp
