rutin_bias bench: lines, replica accuracy, range ratio, power, precharge and load steps
.include ../circuit/rutin_bias.spice
.include ../circuit/rutin_oneshot.spice
.param vdd=1.8
.param rng=0

* supply ramps from 0 V in the transient, dc value for the operating points
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vref vdd vri 0
biref vri iref i = 150p*(temper+273.15)/300.15
vrange range 0 {rng*vdd}
vk2 k2 0 0
vk1 k1 0 {vdd}
vk0 k0 0 0
een en 0 vdd 0 1
ehalf half 0 vdd 0 0.5
xdut vdd 0 iref range k2 k1 k0 en vq vbn vbp vkn vkp vcn pre rutin_bias

* filter loads: n halves cascoded at vcn, p halves folded into diodes on vbn or vkn
* the bulk loads take their gates from vq through 1 ms, as the cells' compressed nodes
* rest at vq but follow it slowly; a stiff copy made the start-up step fail at ff
evr vrr 0 vq 0 1
rvr vrr vr 1g
cvr vr 0 1p
cvq vq 0 1p
vmid mid 0 {vdd/2}
xln cn vq sln 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xlnc mid vcn cn 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
vln sln vbn 0
xlnb cnb vr vbn 0 sky130_fd_pr__nfet_01v8 w=464 l=4 ad=269.12 as=269.12 pd=929.16 ps=929.16
xlnbc mid vcn cnb 0 sky130_fd_pr__nfet_01v8 w=232 l=2 ad=134.56 as=134.56 pd=465.16 ps=465.16
xlk ck vq slk 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xlkc mid vcn ck 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=4.64 as=4.64 pd=17.16 ps=17.16
vlk slk vkn 0
xlkb ckb vr vkn 0 sky130_fd_pr__nfet_01v8 w=48 l=4 ad=27.84 as=27.84 pd=97.16 ps=97.16
xlkbc mid vcn ckb 0 sky130_fd_pr__nfet_01v8 w=24 l=2 ad=13.92 as=13.92 pd=49.16 ps=49.16
xlp bp vq slp vbp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
vlp vbp slp 0
xlpd bp bp vbn 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xlpb bpb vr vbp vbp sky130_fd_pr__pfet_01v8 w=928 l=1 ad=538.2 as=538.2 pd=1857 ps=1857
vlpb bpb bpc 0
xlpbd bpc bpc vbn 0 sky130_fd_pr__nfet_01v8 w=464 l=4 ad=269.12 as=269.12 pd=929.16 ps=929.16
xlq bq vq slq vkp sky130_fd_pr__pfet_01v8 w=32 l=1 ad=18.56 as=18.56 pd=65.16 ps=65.16
vlq vkp slq 0
xlqd bq bq vkn 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=9.28 as=9.28 pd=33.16 ps=33.16
xlqb bqb vr vkp vkp sky130_fd_pr__pfet_01v8 w=96 l=1 ad=55.68 as=55.68 pd=193.2 ps=193.2
vlqb bqb bqc 0
xlqbd bqc bqc vkn 0 sky130_fd_pr__nfet_01v8 w=48 l=4 ad=27.84 as=27.84 pd=97.16 ps=97.16
cln vbn 0 2p
clk vkn 0 2p
clp vbp 0 2p
clq vkp 0 2p

* load steps after precharge, whose release may come as late as 60 ms;
* three I0 on vbn and vbp, three K*I0 on vkn and vkp
vsn sn 0 pwl(0 0 66m 0 66.01m 1)
vsk sk 0 pwl(0 0 72m 0 72.01m 1)
vsp sp 0 pwl(0 0 78m 0 78.01m 1)
vsq sq 0 pwl(0 0 84m 0 84.01m 1)
bsn vdd vbn i = 450p*(temper+273.15)/300.15*v(sn)
bsk vdd vkn i = 225p*(temper+273.15)/300.15*v(sk)
bsp vbp 0 i = 450p*(temper+273.15)/300.15*v(sp)
bsq vkp 0 i = 225p*(temper+273.15)/300.15*v(sq)

.options method=gear

.control
set num_threads=1
* a failed operating point must stop the run, not fall back to a transient
optran 1 1 1 0 10u 0

op
let i0 = i(vref)
let vq_v = v(vq)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vkn_v = v(vkn)
let vkp_v = v(vkp)
let vcn_v = v(vcn)
let ibn_i0 = i(vln)/i0
let ibp_i0 = i(vlp)/i0
let ikn_i0 = i(vlk)/i0
let ikp_i0 = i(vlq)/i0
let bias_nw = (-i(vsup)-i(vlp)-i(vlpb)-i(vlq)-i(vlqb))*v(vdd)*1e9
let pre_op_v = v(pre)
print vq_v vbn_v vbp_v vkn_v vkp_v vcn_v
print ibn_i0 ibp_i0 ikn_i0 ikp_i0 bias_nw pre_op_v
set ibn0 = "$&ibn_i0"
set iref0 = "$&i0"

alterparam rng=1
reset
op
let i0r = i(vref)*10
let i0_ratio = i(vln)/$ibn0/$iref0
let vbn1_v = v(vbn)
let vbp1_room_v = v(vdd)-v(vbp)
let ibn1_i0 = i(vln)/i0r
let ikp1_i0 = i(vlq)/i0r
print i0_ratio vbn1_v vbp1_room_v ibn1_i0 ikp1_i0

* start-up from a discharged circuit, then the load steps
alterparam rng=0
reset
save v(pre) v(half) v(vbn) v(vkn) v(vbp) v(vkp) v(vq)
tran 20u 90m 0 20u uic
meas tran pre_s when v(pre)=v(half) fall=last
let pre_ms = pre_s*1000

meas tran bn_a find v(vbn) at=65.9m
meas tran bn_hi max v(vbn) from=66m to=71.9m
meas tran bn_lo min v(vbn) from=66.3m to=71.9m
meas tran bn_b find v(vbn) at=71.9m
meas tran kn_a find v(vkn) at=71.9m
meas tran kn_hi max v(vkn) from=72m to=77.9m
meas tran kn_lo min v(vkn) from=72.3m to=77.9m
meas tran kn_b find v(vkn) at=77.9m
meas tran bp_a find v(vbp) at=77.9m
meas tran bp_lo min v(vbp) from=78m to=83.9m
meas tran bp_hi max v(vbp) from=78.3m to=83.9m
meas tran bp_b find v(vbp) at=83.9m
meas tran kp_a find v(vkp) at=83.9m
meas tran kp_lo min v(vkp) from=84m to=89.9m
meas tran kp_hi max v(vkp) from=84.3m to=89.9m
meas tran kp_b find v(vkp) at=89.9m
meas tran vq_lo min v(vq) from=66m to=89.9m
meas tran vq_hi max v(vq) from=66m to=89.9m

let vbn_step_mv = (bn_hi-bn_a)*1000
let vbn_ring_pct = (bn_b-bn_lo)/(bn_hi-bn_a)*100
let vbn_reg_uv = (bn_b-bn_a)*1e6
let vkn_step_mv = (kn_hi-kn_a)*1000
let vkn_ring_pct = (kn_b-kn_lo)/(kn_hi-kn_a)*100
let vkn_reg_uv = (kn_b-kn_a)*1e6
let vbp_step_mv = (bp_a-bp_lo)*1000
let vbp_ring_pct = (bp_hi-bp_b)/(bp_a-bp_lo)*100
let vbp_reg_uv = (bp_a-bp_b)*1e6
let vkp_step_mv = (kp_a-kp_lo)*1000
let vkp_ring_pct = (kp_hi-kp_b)/(kp_a-kp_lo)*100
let vkp_reg_uv = (kp_a-kp_b)*1e6
let vq_kick_mv = (vq_hi-vq_lo)*1000
print pre_ms
print vbn_step_mv vbn_ring_pct vbn_reg_uv vkn_step_mv vkn_ring_pct vkn_reg_uv
print vbp_step_mv vbp_ring_pct vbp_reg_uv vkp_step_mv vkp_ring_pct vkp_reg_uv vq_kick_mv
.endc
.end
