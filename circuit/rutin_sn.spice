.subckt rutin_sn vin iout vbn vbp vss
* raw complementary pair, iout = i_p - i_n = -2*I0*sinh
* n half 16/4, whose drain conductance is small on the compressed nodes; p half 32/1,
* where the pfet's subthreshold slope stays flat up to the currents of range=1
xmn iout vin vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmp iout vin vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
.ends rutin_sn
