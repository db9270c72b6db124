.subckt rutin_compressor iin vbn vbp vss
* complementary diodes, i_n - i_p = iin, so v(iin) = vq + UT*asinh(iin/2I0)
xmn iin iin vbn vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmp iin iin vbp vbp sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
* input pole near 1.3 kHz keeps the node well below the bias followers' loops
xc iin vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends rutin_compressor
