.include rutin_bias.spice
.include rutin_oneshot.spice
.include rutin_compressor.spice
.include rutin_sp.spice
.include rutin_sn.spice
.include rutin_cp.spice
.include rutin_muldiv.spice
.include rutin_summer.spice
.include rutin_integrator.spice
.include rutin_expander.spice
.include rutin_expander_neg.spice
.subckt rutin_filter vdd vss iin iref range k2 k1 k0 en ilp ihp ibp inotch iap
xbias vdd vss iref range k2 k1 k0 en vq vbn vbp vkn vkp vcn pre rutin_bias

* signal path, iin is the compressed input node
xcomp iin vbn vbp vss rutin_compressor
xsum iin cbp clp chp vbn vbp vkn vkp vss rutin_summer
xint1 vdd vss chp cbp vq vbn vbp vcn pre rutin_integrator
xint2 vdd vss cbp clp vq vbn vbp vcn pre rutin_integrator

* outputs, eight expanders
xlp vdd vss clp ilp vbn vbp vcn rutin_expander
xhp vdd vss chp ihp vbn vbp vcn rutin_expander
xbp vdd vss cbp ibp vkn vkp vcn rutin_expander
xnh vdd vss chp inotch vbn vbp vcn rutin_expander
xnl vdd vss clp inotch vbn vbp vcn rutin_expander
xah vdd vss chp iap vbn vbp vcn rutin_expander
xal vdd vss clp iap vbn vbp vcn rutin_expander
xab vdd vss cbp iap vkn vkp vcn rutin_expander_neg

* estimated wire loads
cwin iin vss 50f
cwhp chp vss 50f
cwbp cbp vss 50f
cwlp clp vss 50f
cwq vq vss 100f
cwbn vbn vss 100f
cwbp2 vbp vss 100f
cwkn vkn vss 50f
cwkp vkp vss 50f
cwcn vcn vss 50f
cwpre pre vss 20f
.ends rutin_filter
