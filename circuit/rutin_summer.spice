
.subckt rutin_summer vin vbpin vlpin vhp vbn vbp vkn vkp vss
* S(vhp) = S(vin) - K*S(vbpin) - S(vlpin)
xout vhp vbn vbp vss rutin_compressor
xin vin vhp vbn vbp vss rutin_sp
xbp vbpin vhp vkn vkp vss rutin_sn
xlp vlpin vhp vbn vbp vss rutin_sn
.ends rutin_summer
