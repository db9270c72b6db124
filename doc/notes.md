# Design notes

Each entry records a design failure met while building RUTIN, its cause and its fix. Figures name the run that made them.

## Translinear gains 8 to 12% high

The first S+ and C+ cells fed their translinear halves straight into rail mirrors. At tt the S+ gain came out 8 to 10% high and the C+ quiescent current 12% high (schematic, scratch dc sweep at tt). The kit's devices lose about 1.5% of drain current per 100 mV of Vds even at L = 16 um, so a half whose drain sits near a rail carries more than the replica that set its bias, whose drain sits near vq. The fix keeps every translinear drain near vq: the S+ cell mirrors through unit diodes on the vbn and vbp lines, and the C+ cell and the expanders put an n cascode biased from vcn on each far drain. The rail mirrors of the expanders and of the multiplier/divider are self-cascoded (8/8 under a wide, short device), which cut the current change to 0.2% over 1.4 V in a dc sweep of one pfet pair.

## p quadrant of the divider out of headroom at 1.98 V

The first draft of the divider used a p-type copy of its flipped-voltage follower for the second quadrant. Worked by hand before it was simulated, its control node sits a pfet Vsg (about 0.75 V) below vdd while its source pair sits near vbp (about 1.1 V), so at 1.98 V the control node would rise above vbp and the pair would leave saturation. The fix reflects the splitter's p current onto an n diode and runs both quadrants on n pairs, so the follower hangs from vss at every supply. The second quadrant's output returns through a unit pfet mirror on the vbp line.

## Operating point did not converge at reltol 1e-6

With reltol = 1e-6 Newton never met the current criterion at 150 pA, and ngspice fell back to a transient operating point that left the integrators near 0 V. The benches use reltol = 1e-5 with abstol = 1e-16 and gmin = 1e-15, and give a nodeset near vq on the compressed nodes, because the two integrators close a loop whose dc gain is set only by output conductances.

## Precharge nodes left floating

The first precharge cut its ten-unit diode pair off both lines when pre fell. The pair's sources and the node between the pair and the pass switch then had no path but leakage, and with gmin = 1e-15 the filter's operating point failed at every corner unless it was seeded. A unit diode pair now holds that node at vq at all times (I0 per integrator), the wide pair is switched at its gates, which are pulled to the rails when pre is low, and one minimum nfet passes the node to vout. The operating point then converges at tt, ss_cold and ff_hot from a seed of 0.39 V on the compressed nodes alone (ac bench, schematic).

## Outputs ringing by 60 pA in transient runs

In the first start-up run the held outputs alternated by about +-60 pA from one time step to the next long after the circuit had settled, while every node voltage equalled its operating-point value to five digits. The trapezoidal rule rings on the capacitance of a node that an ideal source holds. The transient benches now integrate with Gear's method, and start-up settled in 258 ms at tt (startup bench, schematic).

## Range ratio of 8.7

With an exact ten-to-one range mirror the f0 ratio came out 8.72 at tt, 8.87 at ss_cold and 8.91 at ff_hot (ac bench, schematic). UT grows with current in the kit's weak-inversion law (n of the nfet rises from 1.40 at 150 pA to 1.48 at 1.5 nA), so f0 rises less than I0. The range mirror now switches in ten extra units, eleven in all, and the ratio is 9.54 at tt.

## Two-tone linearity and full scale

A two-tone sweep (tones at 11 and 12 Hz, twotone bench, schematic, run once outside CI, before the compressor gained its input capacitor) gave these IMD3 figures for the two-tone input rms:

| Input rms | IMD3 at tt | IMD3 at ss_cold | Output noise at tt | SNR at tt |
|---|---|---|---|---|
| 40 pA | 0.44% | 0.58% | 0.30 pA | 42.1 dB |
| 60 pA | 0.90% | 1.17% | 0.30 pA | 45.7 dB |
| 80 pA | 1.44% | 1.80% | 0.30 pA | 48.2 dB |
| 150 pA | 3.28% | not run | 0.30 pA | 53.7 dB |

IMD3 reaches 1% at about 55 pA at ss_cold. Full scale is declared 3 dB below that, at 40 pA rms for the two tones together (bench/fullscale.inc). The SNR row (50 dB) is not met at that level and stays on the pending list.

The integrator is the main source of the distortion. A static check of one integrator at tt (vin and vout forced around vq) showed that the ratio S'(vout)/C(vout), which must be constant for a linear sinh-domain integrator, falls from 28.1 /V at vout - vq = +60 mV to 22.4 /V at -60 mV. The kit's subthreshold slope differs between the nfet (UT = 36 mV at 150 pA) and the pfet (40 mV, 45 mV at 1 nA), so the cosh cell's two halves do not weigh as the sinh cell's derivative does. Attempts on IMD3 at 150 pA, all at tt:

| Attempt | Change | IMD3 | SNR |
|---|---|---|---|
| 1 | as built | 3.28% | 53.7 dB |
| 2 | p half of the cosh cell at 0.9 of the unit width | 3.10% | 53.1 dB |
| 3 | p half of the cosh cell at 0.8 and 0.7 of the unit width | 2.83%, 2.49% | 52.5 dB, 51.9 dB |

None of them brings IMD3 under 1% at a level where the SNR reaches 50 dB. A larger I0 with a larger C lowers the compressed swing but raises the noise as sqrt(I0) and the power in proportion, so the next step is a cosh cell whose halves follow the measured slopes at every corner.

## Halving run

twotone and step were run at tt with reltol halved to 5e-6 and the maximum time step halved to 0.25 ms (schematic, run once outside CI). IMD3 moved from 0.4366% to 0.4366%, SNR from 42.138 dB to 42.134 dB and the step's settling time from 202.89 ms to 202.52 ms, each far below a tenth of its margin.

## In-loop node capacitances

Each node's capacitance was read at the quiescent point from its impedance to an ac current injected at 100 kHz, where the node's 2I0/UT conductance is negligible (scratch ac runs of the whole filter at tt, schematic). C is the integrating node's own 94.1 pF.

| Node | C_node | C_node/C |
|---|---|---|
| chp (summer output) | 1.41 pF | 0.0148 |
| x (splitter, each integrator) | 0.65 pF | 0.0068 |
| ba (quadrant 1 output gate) | 0.42 pF | 0.0044 |
| x2 (quadrant 2 reflection) | 0.41 pF | 0.0043 |
| bb (quadrant 2 output gate) | 0.42 pF | 0.0044 |
| y (quadrant 2 output mirror) | 0.24 pF | 0.0025 |
| d (denominator, not in the signal path) | 0.92 pF | 0.0097 |

The two quadrants carry half the signal each, so an integrator adds the mean of its two paths, 0.0146. Over chp and both integrators the sum is about 0.044, above the 0.037 budget of the architecture. The measured Q is 2.06 to 2.07 at the three corners (ac bench), inside its row, but the gain row pays for it: BP gain is +0.43 to +0.63 dB. The largest term is chp, which carries the gates of three expanders besides the summer and integrator 1.

## Compressor node ringing with a light source

The step bench of the compressor and summer (loopstep, schematic) showed 17 to 18.6% overshoot on the compressor node at all three corners when the source brought only 0.05 pF, against a 15% bound, and none with 10 pF. The diode pair alone is a single pole, but its current steps the vbn and vbp followers, whose own loops answer within the same microseconds and kick the node back. A 1 pF MIM capacitor on the compressor node puts its pole near 1.3 kHz, a hundred times f0 and well below the followers' loops, and the overshoot fell to 6.4% at tt and 6.1% at ss_cold. The summer's output diodes were the same cell, so they are now drawn in the summer itself and keep chp free of that capacitor.

## Start-up transient aborted at ff_hot

After the compressor gained its input capacitor, the start-up run at ff_hot stopped with "timestep too small" 12 us into the supply ramp. The transient began with a 0.5 ms step and had to cut it down by many factors of eight on the 10 us ramp. A 1 us first step lets it follow the ramp; start-up then settled in 257 ms at tt, 261 ms at ss_cold and 246 ms at ff_hot (startup bench, schematic).

## Bias mirror

These failures were met while the bias block was built, each in scratch runs of its block bench (bias bench, schematic).

| Failure | Cause | Fix |
|---|---|---|
| mirror copies 25% high | plain copies at different drain voltages | every matched copy is a long unit under a short, wide device |
| K 20% high | 8 um K units against a 48 um diode | the diode drawn as six 8 um fingers |
| stacked copies still off | upper devices at l = 0.25 or 0.5 um have a high threshold | upper devices at l = 1 um |
| RANGE=1 current 43 to 64% of target at ss | a pfet range switch could not conduct there | nfet switches driven by the pin |
| ss model check aborts | an nfet of w = 0.42 um, l = 20 um is outside the model's range | w = 0.6 um |
| master diode node settled in 30 ms | its gate charge was pulled down by I0 alone | 10 pF from that node to vss |
| K 57% high at ff | the K switches on the vdd side put the off units' junctions on the output node | switches at the output, one per bit |
| small-K errors on vkp | the fold ran at I0 while the line carries K*I0 | a K-proportional fold and 2 pF of compensation |
| timer output crossover of 0.5 uA for 0.3 ms | the output stage passed slowly through mid-rail | a regenerative pull-up |
