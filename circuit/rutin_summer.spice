.subckt rutin_summer vin vbpin vlpin vhp vbn vbp vkn vkp vss
* S(vhp) = S(vin) - K*S(vbpin) - S(vlpin)
* output diodes, the SINH^-1 of the sum
xon vhp vhp vbn vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xop vhp vhp vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xin vin vhp vbn vbp vss rutin_sp
xlp vlpin vhp vbn vbp vss rutin_sn

* K pair, 5% wide: restores the damping that the in-loop node capacitances take
xkn vhp vbpin vkn vss sky130_fd_pr__nfet_01v8 w=33.6 l=1 ad=19.49 as=19.49 pd=68.36 ps=68.36
xkp vhp vbpin vkp vkp sky130_fd_pr__pfet_01v8 w=33.6 l=1 ad=19.49 as=19.49 pd=68.36 ps=68.36
.ends rutin_summer
