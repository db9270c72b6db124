RUTIN model parameters: RANGE mirror and K line ratios of the bias block
.include ../../circuit/rutin_bias.spice
.include ../../circuit/rutin_oneshot.spice

.param vdd=1.8
.param iref27=150p
.param range_level=0

.option abstol=1e-16 gmin=1e-15 chgtol=1e-20 reltol=1e-5
.option itl1=2000

vdd vdd 0 {vdd}
vrange range 0 {range_level*vdd}
vk2 k2 0 0
vk1 k1 0 {vdd}
vk0 k0 0 0
ven en 0 {vdd}

vref vdd vri 0
bref vri iref i = {iref27}*(temper+273.15)/300.15
xbias vdd 0 iref range k2 k1 k0 en vq vbn vbp vkn vkp vcn pre rutin_bias

* unit readers on each line, gates at vq and drains at the cells' levels:
* n units cascoded at vcn into vdd/2, p units into n diodes as in the expanders
vmid mid 0 {vdd/2}
xln cn vq sln 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xlnc mid vcn cn 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
vln sln vbn 0
xlk ck vq slk 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xlkc mid vcn ck 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
vlk slk vkn 0
xlp bp vq slp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
vlp vbp slp 0
xlpd bp bp vbn 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xlq bq vq slq vkp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
vlq vkp slq 0
xlqd bq bq vkn 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16

* the rest of the filter's load on each line, as lumped units
xlnb cnb vq vbn 0 sky130_fd_pr__nfet_01v8 w=464 l=4 ad=269.12 as=269.12 pd=929.16 ps=929.16
xlnbc mid vcn cnb 0 sky130_fd_pr__nfet_01v8 w=232 l=2 ad=134.56 as=134.56 pd=465.16 ps=465.16
xlkb ckb vq vkn 0 sky130_fd_pr__nfet_01v8 w=48 l=4 ad=27.84 as=27.84 pd=97.16 ps=97.16
xlkbc mid vcn ckb 0 sky130_fd_pr__nfet_01v8 w=24 l=2 ad=13.92 as=13.92 pd=49.16 ps=49.16
xlpb bpb vq vbp vbp sky130_fd_pr__pfet_01v8 w=928 l=1 ad=538.2 as=538.2 pd=1857 ps=1857
xlpbd bpb bpb vbn 0 sky130_fd_pr__nfet_01v8 w=464 l=4 ad=269.12 as=269.12 pd=929.16 ps=929.16
xlqb bqb vq vkp vkp sky130_fd_pr__pfet_01v8 w=96 l=1 ad=55.68 as=55.68 pd=193.2 ps=193.2
xlqbd bqb bqb vkn 0 sky130_fd_pr__nfet_01v8 w=48 l=4 ad=27.84 as=27.84 pd=97.16 ps=97.16

.control
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
op
let iref_a = i(vref)
let unit_n0 = i(vln)
let unit_p0 = i(vlp)
let unit_kn0 = i(vlk)
let unit_kp0 = i(vlq)
print iref_a unit_n0 unit_p0 unit_kn0 unit_kp0
alterparam range_level=1
reset
op
let unit_n1 = i(vln)
let unit_p1 = i(vlp)
print unit_n1 unit_p1
.endc
.end
