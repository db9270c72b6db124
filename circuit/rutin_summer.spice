.subckt rutin_summer vin vbpin vlpin vhp vbn vbp vkn vkp vss
* S(vhp) = S(vin) - K*S(vbpin) - S(vlpin)
* output diodes, the SINH^-1 of the sum
xon vhp vhp vbn vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xop vhp vhp vbp vbp sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xin vin vhp vbn vbp vss rutin_sp
xbp vbpin vhp vkn vkp vss rutin_sn
xlp vlpin vhp vbn vbp vss rutin_sn
.ends rutin_summer
