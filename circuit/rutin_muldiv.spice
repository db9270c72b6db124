.subckt rutin_muldiv vdd vss i1 i2 iout vq vbn vbp
* geometric splitter, i1 = i1p - i1n with i1p*i1n = I0^2
xsn i1 i1 vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xsp i1 i1 vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16

* i1n reflected onto an n diode, so both quadrants use n pairs
xsc x2 i1 vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xsd x2 x2 vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16

* quadrant 1, sinks 2*I0*i1p/i2 from iout
* each pair shares a source, so only gate differences enter the loop
xa3 iout ba vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xa2 ba ba sa vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xa4 da i1 sa vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
* narrow so its vgs keeps xa4 saturated
xaf sa da vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.58 as=0.58 pd=3.16 ps=3.16
xar1 ba vq vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xar2 ba vq vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16

* quadrant 2, sources 2*I0*i1n/i2 into iout
xb3 y bb vbn vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xb2 bb bb sb vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xb4 db x2 sb vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=18.56 as=18.56 pd=65.16 ps=65.16
xbf sb db vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.58 as=0.58 pd=3.16 ps=3.16
xbr1 bb vq vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xbr2 bb vq vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xyd y y vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xyo iout y vbp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16

* denominator copies, self-cascoded against the wide vds spread
xdm dm i2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=9.28 as=9.28 pd=33.16 ps=33.16
xdt i2 i2 dm vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xam am i2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=9.28 as=9.28 pd=33.16 ps=33.16
xat da i2 am vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
xbm bm i2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=9.28 as=9.28 pd=33.16 ps=33.16
xbt db i2 bm vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
.ends rutin_muldiv
