.subckt rutin_summer vin vbpin vlpin vhp vbn vbp vkn vkp vss
* S(vhp) = S(vin) - K*S(vbpin) - S(vlpin)
* output diodes, the SINH^-1 of the sum
xon vhp vhp vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xop vhp vhp vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xin vin vhp vbn vbp vss rutin_sp
xlp vlpin vhp vbn vbp vss rutin_sn

* K pair, 8% wide: restores the damping that the in-loop node capacitances take
xkn vhp vbpin vkn vss sky130_fd_pr__nfet_01v8 w=17.3 l=4 ad=10.03 as=10.03 pd=35.76 ps=35.76
xkp vhp vbpin vkp vkp sky130_fd_pr__pfet_01v8 w=34.6 l=1 ad=20.07 as=20.07 pd=70.36 ps=70.36
.ends rutin_summer
