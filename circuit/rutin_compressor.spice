.subckt rutin_compressor iin vbn vbp vss
* complementary diodes, i_n - i_p = iin, so v(iin) = vq + UT*asinh(iin/2I0)
* four unit areas at unit w/l, the band-pass gain follows their match
xmn iin iin vbn vss sky130_fd_pr__nfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmp iin iin vbp vbp sky130_fd_pr__pfet_01v8 w=16 l=16 ad=9.28 as=9.28 pd=33.16 ps=33.16
* input pole near 0.4 kHz, with 3 pF on the node, keeps it well below the bias followers' loops
xc iin vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends rutin_compressor
