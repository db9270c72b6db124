.subckt rutin_compressor iin vbn vbp vss
* complementary diodes, i_n - i_p = iin, so v(iin) = vq + UT*asinh(iin/4I0)
* two units a half: the summer's S+ cell doubles back exactly, and the band-pass gain follows their match
xmn1 iin iin vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmn2 iin iin vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmp1 iin iin vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xmp2 iin iin vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
* with the diodes 2.4 pF on the node, so the input pole sits near 1.1 kHz, well below the bias followers' loops
xc iin vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends rutin_compressor
