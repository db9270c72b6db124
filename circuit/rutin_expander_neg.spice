.subckt rutin_expander_neg vdd vss vin iout vbn vbp vcn
* iout = i_p - i_n, each half folded twice
xmn an vin vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmnc a vcn an vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmp b vin vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16

* n half up, back down, sunk at iout
xma am a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmat a a am vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmc cm a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmct c a cm vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmd c c vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmo om c vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmoc iout vcn om vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16

* p half down, back up, sourced at iout
xmb b b vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xme em b vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmec e vcn em vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmf fm e vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmft e e fm vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=9.28 as=9.28 pd=33.16 ps=33.16
xmg gm e vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xmgt iout e gm vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=9.28 as=9.28 pd=33.16 ps=33.16
.ends rutin_expander_neg
