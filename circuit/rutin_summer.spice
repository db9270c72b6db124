.subckt rutin_summer vin vbpin vlpin vhp vbn vbp vkn vkp vss
* S(vhp) = S(vin) - K*S(vbpin) - S(vlpin)
* output diodes, the SINH^-1 of the sum
xon vhp vhp vbn vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xop vhp vhp vbp vbp sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xin vin vhp vbn vbp vss rutin_sp
xlp vlpin vhp vbn vbp vss rutin_sn

* K pair, four unit areas like the band-pass expander
* 5% wide: restores the damping that the in-loop node capacitances take
xkn vhp vbpin vkn vss sky130_fd_pr__nfet_01v8 w=16.8 l=16 ad=9.74 as=9.74 pd=34.76 ps=34.76
xkp vhp vbpin vkp vkp sky130_fd_pr__pfet_01v8 w=16.8 l=16 ad=9.74 as=9.74 pd=34.76 ps=34.76
.ends rutin_summer
