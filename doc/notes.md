# Design notes

Each entry records a design failure met while building RUTIN, its cause and its fix. Figures name the run that made them.

## Translinear gains 8 to 12% high

The first S+ and C+ cells fed their translinear halves straight into rail mirrors. At tt the S+ gain came out 8 to 10% high and the C+ quiescent current 12% high (schematic, scratch dc sweep at tt). The kit's devices lose about 1.5% of drain current per 100 mV of Vds even at L = 16 um, so a half whose drain sits near a rail carries more than the replica that set its bias, whose drain sits near vq. The fix keeps every translinear drain near vq: the S+ cell mirrors through unit diodes on the vbn and vbp lines, and the C+ cell and the expanders put an n cascode biased from vcn on each far drain. The rail mirrors of the expanders and of the multiplier/divider are self-cascoded (8/8 under a wide, short device), which cut the current change to 0.2% over 1.4 V in a dc sweep of one pfet pair.

## p quadrant of the divider out of headroom at 1.98 V

A p-type copy of the divider's flipped-voltage follower needs its control node a pfet Vsg below vdd and its source pair near vbp. At 1.98 V the control node rose above vbp and the pair left saturation. The fix reflects the splitter's p current onto an n diode and runs both quadrants on n pairs, so the follower hangs from vss at every supply. The second quadrant's output returns through a unit pfet mirror on the vbp line.

## Operating point did not converge at reltol 1e-6

With reltol = 1e-6 Newton never met the current criterion at 150 pA, and ngspice fell back to a transient operating point that left the integrators near 0 V. The benches use reltol = 1e-5 with abstol = 1e-16 and gmin = 1e-15, and give a nodeset near vq on the compressed nodes, because the two integrators close a loop whose dc gain is set only by output conductances.
