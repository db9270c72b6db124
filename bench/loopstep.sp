* compressor and summer steps at the smallest and largest source capacitance
.include ../circuit/rutin_bias.spice
.include ../circuit/rutin_oneshot.spice
.include ../circuit/rutin_compressor.spice
.include ../circuit/rutin_sp.spice
.include ../circuit/rutin_sn.spice
.include ../circuit/rutin_expander.spice
.include ../circuit/rutin_summer.spice
.include fullscale.inc
.param vdd=1.8
.param iref27=150p
.param csrc=0.05p
.param istep=0.1*fs_rms

vdd vdd 0 {vdd}
vrange range 0 0
vk2 k2 0 0
vk1 k1 0 {vdd}
vk0 k0 0 0
ven en 0 {vdd}
bref vdd iref i={iref27}*(temper+273.15)/300.15
xbias vdd 0 iref range k2 k1 k0 en vq vbn vbp vkn vkp vcn pre rutin_bias

* source: 10 GOhm returned to the input rest level, with its capacitance
iin 0 iin pwl(0 0 1m 0 1.01m {istep})
rsrc iin vrest 10g
erest vrest 0 vq 0 1
csrc iin 0 {csrc}
xcomp iin vbn vbp 0 rutin_compressor

* integrator states held at vq, so only the fast loops move
ebp cbp 0 vq 0 1
elp clp 0 vq 0 1
xsum iin cbp clp chp vbn vbp vkn vkp 0 rutin_summer

* real loads on chp: integrator numerator into its splitter's unit diodes, three expanders
xnum chp x vbn vbp 0 rutin_sn
xsn x x vbn 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xsp x x vbp vbp sky130_fd_pr__pfet_01v8 w=8 l=8 ad=4.64 as=4.64 pd=17.16 ps=17.16
xe1 vdd 0 chp o1 vbn vbp vcn rutin_expander
xe2 vdd 0 chp o2 vbn vbp vcn rutin_expander
xe3 vdd 0 chp o3 vbn vbp vcn rutin_expander
vo1 o1 0 {vdd/2}
vo2 o2 0 {vdd/2}
vo3 o3 0 {vdd/2}

.nodeset v(iin)=0.39 v(chp)=0.39 v(x)=0.39 v(vq)=0.39

.control
set num_threads=1
* a zero optran step turns the transient fallback off, so a failed operating point stops the run
optran 1 1 1 0 0 0
option reltol=1e-5
foreach run 0 1
  set source = min
  if $run = 1
    set source = max
    alterparam csrc=10p
    reset
  end
  tran 2u 20m 0 10u
  * compressed voltages count from vq, which the lines follow
  let ein = v(iin) - v(vq)
  let ehp = v(chp) - v(vq)
  meas tran in0 find ein at=0.99m
  meas tran in1 find ein at=20m
  meas tran inpk max ein from=1m to=20m
  meas tran hp0 find ehp at=0.99m
  meas tran hp1 find ehp at=20m
  meas tran hppk max ehp from=1m to=20m
  let ovs_in = 100*(inpk-in1)/(in1-in0)
  let ovs_hp = 100*(hppk-hp1)/(hp1-hp0)
  echo "ovs_in_{$source}_pct = $&ovs_in"
  echo "ovs_hp_{$source}_pct = $&ovs_hp"
end
.endc
.end
