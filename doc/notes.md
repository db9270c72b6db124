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

IMD3 reaches 1% at about 55 pA at ss_cold. Full scale was then declared 3 dB below that, at 40 pA rms for the two tones together. The present design and its 70 pA full scale are in the sections on the sign-dependent gain and the two-tone sweep below.

The integrator is the main source of the distortion. A static check of one integrator at tt (vin and vout forced around vq) showed that the ratio S'(vout)/C(vout), which must be constant for a linear sinh-domain integrator, falls from 28.1 /V at vout - vq = +60 mV to 22.4 /V at -60 mV. The kit's subthreshold slope differs between the nfet (UT = 36 mV at 150 pA) and the pfet (40 mV, 45 mV at 1 nA), so the cosh cell's two halves do not weigh as the sinh cell's derivative does. Attempts on IMD3 at 150 pA, all at tt:

| Attempt | Change | IMD3 | SNR |
|---|---|---|---|
| 1 | as built | 3.28% | 53.7 dB |
| 2 | p half of the cosh cell at 0.9 of the unit width | 3.10% | 53.1 dB |
| 3 | p half of the cosh cell at 0.8 and 0.7 of the unit width | 2.83%, 2.49% | 52.5 dB, 51.9 dB |

None of them brings IMD3 under 1% at a level where the SNR reaches 50 dB. A larger I0 with a larger C lowers the compressed swing but raises the noise as sqrt(I0) and the power in proportion, so the next step is a cosh cell whose halves follow the measured slopes at every corner.

## Halving run

twotone and step were run at tt with reltol halved to 5e-6 and the maximum time step halved to 0.25 ms (schematic, run once outside CI). IMD3 moved from 0.4366% to 0.4366%, SNR from 42.138 dB to 42.134 dB and the step's settling time from 202.89 ms to 202.52 ms, each far below a tenth of its margin. On the previous landing's design, with the extracted integrator and at the 70 pA full scale, the same halving (scratch copies of the sign-off run's decks at tt) moved IMD3 from 0.4819% to 0.4826%, SNR from 45.825 dB to 45.822 dB and the step's settling time from 177.81 ms to 177.73 ms. On the present design at the 150 pA full scale (copies of the decks of a signoff sim run at tt, extracted integrator) it moved IMD3 from 0.5355% to 0.5465%, SNR from 55.014 dB to 55.011 dB and the step's settling time from 172.39 ms to 172.37 ms.

## In-loop node capacitances

Each node's capacitance is read at the quiescent point from its impedance to an ac current injected at 100 kHz, where the node's own conductance is negligible. C is the integrating node's own capacitance. The first table is the first cut at tt (94.1 pF of C, 8/8 units). The second is the present design, from the same injection in a scratch copy of the two-tone deck at tt with the integrator's schematic, and with the wiring of the extracted integrator added from `signoff run signoff/integrator.toml` (its wiring capacitance per net).

| Node | First cut | C_node/C | Previous landing, schematic | Extracted wiring | C_node/C, extracted |
|---|---|---|---|---|---|
| chp (summer output) | 1.41 pF | 0.0148 | 1.02 pF | outside the integrator | 0.0102 |
| x (splitter, each integrator) | 0.65 pF | 0.0068 | 0.45 pF | 52 fF | 0.0050 |
| ba (quadrant 1 output gate) | 0.42 pF | 0.0044 | 0.31 pF | 51 fF | 0.0036 |
| x2 (quadrant 2 reflection) | 0.41 pF | 0.0043 | 0.27 pF | 45 fF | 0.0031 |
| bb (quadrant 2 output gate) | 0.42 pF | 0.0044 | 0.31 pF | 55 fF | 0.0036 |
| y (quadrant 2 output mirror) | 0.24 pF | 0.0025 | 0.18 pF | 31 fF | 0.0021 |
| d (denominator, not in the signal path) | 0.92 pF | 0.0097 | 0.92 pF | | 0.0092 |

C is now 100.1 pF. The two quadrants carry half the signal each, so an integrator adds the mean of its two paths. In the first cut that was 0.0146 an integrator and the sum over chp and both integrators was 0.044, above the 0.037 budget of the architecture. In the present design the sum is 0.030 on the schematic and 0.033 with the extracted wiring, inside the budget: the 32/1 units have half the gate area of the 8/8 ones. chp still carries the summer's diodes, the S+ cell's, K pair's and LP pair's drains and three expander gates (HP, notch, AP). In the previous landing Q was 1.93 to 1.97 at the corners (sign-off run). The n units are now 16/4, twice the gate area of 32/1, which the mismatch attribution puts at 0.037 of C in all with the wiring (gate capacitance at the operating point, not a new injection run). Q rose to 2.06 with the K pair 5% wide, and the pair is now 8% wide, which gives Q of 1.98 to 2.04 at the corners (sign-off run).

## Compressor node ringing with a light source

The step bench of the compressor and summer (loopstep, schematic) showed 17 to 18.6% overshoot on the compressor node at all three corners when the source brought only 0.05 pF, against a 15% bound, and none with 10 pF. The diode pair alone is a single pole, but its current steps the vbn and vbp followers, whose own loops answer within the same microseconds and kick the node back. A 1 pF MIM capacitor on the compressor node puts its pole near 1.3 kHz, a hundred times f0 and well below the followers' loops, and the overshoot fell to 6.4% at tt and 6.1% at ss_cold. The summer's output diodes were the same cell, so they are now drawn in the summer itself and keep chp free of that capacitor.

## Start-up transient aborted at ff_hot

After the compressor gained its input capacitor, the start-up run at ff_hot stopped with "timestep too small" 12 us into the supply ramp. The transient began with a 0.5 ms step and had to cut it down by many factors of eight on the 10 us ramp. A 1 us first step lets it follow the ramp; start-up then settled in 257 ms at tt, 261 ms at ss_cold and 246 ms at ff_hot (startup bench, schematic).

## Mode-edge transient aborted at the first pin edge

The mode-edge bench stopped with "timestep too small" 0.3 us into its first K edge (code 2 to 5 with 1 us ramps on the pins) at tt, the step down to 6e-16 s. itl4=200 and 10 us ramps did not help; abstol=1e-15 passed that edge and stopped on the next. With chgtol at 1e-16 instead of 1e-20 every edge passes: the pins kick the one-shot's rectifier nodes through 50 fF, and the charge tolerance on those femtofarad nodes was never met. 1e-16 C is 2 uV on a 50 fF wire, and the integrators' tolerance comes from reltol. chgtol=1e-18 also passes, and gave the same range edge at ss_cold to a few percent (scratch decks that step one pin, or range alone, from the bench's netlist).

## Range edge at ss_cold

A RANGE edge moves vq by about 95 mV (0.438 to 0.532 V at ss_cold), and the integrators hold their states at the old vq, so the loop starts some three decades of sinh away from rest. At tt and ff_hot every output is back within 2% of I0 53 and 37 ms after the 0 to 1 edge, from peaks of 147 and 59 nA. At ss_cold the loop rings with a growing amplitude instead: 110 nA at 6 ms after the edge, 1 uA at 40 ms, the supply current up from 12 nA to 15 uA, vbn and vkn pulled up to 0.5 to 0.67 V in each burst, and vqf 12 mV off vq just after the bypass opens (scratch deck of the range edge alone, from the bench's ss_cold netlist). The bench's run at ss_cold did not end within 120 minutes, its steps held near 0.1 us by these bursts. The bench now stops its transient when the supply current, read through 1 ms so that the pins' own spikes do not count, passes 2 uA, about 150 times its quiescent value, and its post reports the edge where that happened as not settled within its interval (1 s for the RANGE edge). A first guard without the 1 ms filter tripped on the first K edge at tt. At tt and ff_hot the worst edge is code 0, whose Q of 6 rings longest: 448 and 502 ms (modeedge bench, signoff sim, extracted integrator). The ss_cold oscillation is not mended. Moving the integrators' states with vq on a RANGE edge, for example by letting the one-shot also start the precharge, has not been tried.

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

## The integrator's gain depends on the sign of its state

A linear sinh-domain integrator needs the cosh cell's output to follow the derivative of the expanders' sinh, S'(vout) over C(vout) constant. A static check holds vin 10 mV above and below vq, sweeps vout about vq with the lines from rutin_bias, and forms i_C times S'(vout) over S(vin), with S(v) read from an expander on the same node and normalised to 1 at vq (scratch dc sweeps of rutin_integrator with its subcells, schematic). In the first cut the ratio fell to 0.82 at 60 mV below vq and rose to 1.05 above, at tt.

The cause is the kit's pfet in weak inversion at W/L = 1. Its local slope U = I/(dI/dVgs) moves with current while the nfet's stays put (scratch dc sweeps of single devices, tt, source on the line level):

| Device | 20 pA | 150 pA | 450 pA | 1.5 nA | 4.5 nA |
|---|---|---|---|---|---|
| pfet 8/8 | 34.6 mV | 40.0 mV | 45.1 mV | 51.9 mV | 56.5 mV |
| pfet 32/1 | 33.0 mV | 33.5 mV | 34.4 mV | 35.8 mV | 38.4 mV |
| nfet 8/8 | 36.1 mV | 36.4 mV | 36.8 mV | 37.4 mV | 38.3 mV |
| nfet 32/1 | 36.2 mV | 36.3 mV | 36.4 mV | 36.5 mV | 36.8 mV |

A fixed width for the cosh cell's p half can match one current only, which is why the three earlier attempts on that width helped little. At W/L = 32 the pfet stays nearly exponential up to the currents of RANGE=1, so every translinear unit (gate on a compressed node or on vq, source on a line, and the mirrors on the lines) is now 32/1 for both types, and the cosh cell's p half is a plain unit. The static check, first cut against the present design:

| Corner, RANGE | -90 mV | -60 mV | -30 mV | +30 mV | +60 mV | +90 mV |
|---|---|---|---|---|---|---|
| tt, 0, first cut | 0.753 | 0.825 | 0.911 | 1.047 | 1.046 | 1.018 |
| tt, 0 | 0.924 | 0.972 | 0.998 | 0.997 | 0.996 | 0.986 |
| ss_cold, 0 | 0.885 | 0.948 | 0.989 | 0.997 | 0.994 | 0.979 |
| ff_hot, 0 | 0.866 | 0.985 | 1.009 | 1.012 | 1.029 | 1.030 |
| tt, 1, first cut | 0.757 | 0.795 | 0.871 | 1.109 | 1.128 | 1.077 |
| tt, 1 | 0.825 | 0.900 | 0.961 | 1.014 | 1.010 | 0.987 |
| ss_cold, 1 | 0.768 | 0.855 | 0.937 | 1.025 | 1.018 | 0.987 |
| ff_hot, 1 | 0.888 | 0.944 | 0.982 | 1.007 | 1.007 | 0.994 |

At full scale the states swing about 30 mV, where the ratio now stays within 1.2% at RANGE=0. RANGE=1 keeps a larger error below vq, from the pfet's slope above 1.5 nA.

## Bias lines under load

In the previous landing each line came from a flipped-voltage follower whose replica was one unit with its drain on the follower's control node. That drain moved with the load, so loaded lines sat 0.3 to 3.8 mV from an unloaded bias block's levels and the cells carried less than I0. The lines bench prints each line's error as the change of a unit's gate drive from vq, loaded minus unloaded, with an unloaded copy of the bias block in the same deck. Before the redesign it was run on the previous landing's design (extracted integrator):

| Line | tt | ss_cold | ff_hot | ff_hot, RANGE=1 |
|---|---|---|---|---|
| vbn | -0.82 mV | -0.65 mV | -1.61 mV | -1.08 mV |
| vbp | -1.98 mV | -1.59 mV | -3.75 mV | -2.66 mV |
| vkn | -0.45 mV | -0.33 mV | -1.24 mV | -0.58 mV |
| vkp | -1.07 mV | -0.81 mV | -2.76 mV | -1.40 mV |
| worst line at the 5 Hz setting, 70 C | 4.83 mV | 3.70 mV | 7.47 mV | |

Copies of that design's ac, ac5 and twotone decks were also run with the lines held in two ways: in AC at their loaded levels (1 kF on each line), and at an unloaded bias block's levels (its outputs copied through 1 TOhm into 1 kF). The loaded levels, not the lines' in-band impedance, set f0:

| Figure | Real lines | Held in AC, loaded levels | Held at unloaded levels |
|---|---|---|---|
| f0 at ff_hot | 12.95 Hz, Q 1.93 | 12.92 Hz, Q 1.93 | 14.39 Hz, Q 1.98 |
| f0 at tt | 12.70 Hz | not run | 13.44 Hz |
| f0 at the 5 Hz setting, ff, 70 C | 3.84 Hz | 3.83 Hz | 4.99 Hz |
| IMD3 at 150 pA rms, ff_hot | 3.43%, IMD2 1.53% | 2.62%, IMD2 2.66% | 1.13% |
| output noise, 0.5 to 50 Hz | 0.329 pA tt, 0.352 pA ff_hot | 0.254 pA ff_hot | 0.244 pA tt |

The ac5 bench, which runs the 5 Hz and the 13 Hz settings in one deck, gave at 70 C on that design:

| Corner at 70 C | f0 at 5 Hz | Q | BP gain | tuning law against 5/13 |
|---|---|---|---|---|
| tt | 3.89 Hz | 1.91 | -1.18 dB | -14.4% |
| ss_cold | 3.71 Hz | 1.95 | -0.80 dB | -10.1% |
| ff_hot | 3.84 Hz | 1.81 | -2.01 dB | -23.0% |

Each follower now has four replica units whose gates sit on a filtered copy of vq (vqf) and whose drains an nfet cascode from vcn holds near vq, where the cells' drains rest, at every load. The cascode's drain drives the follower's sink through an nfet source follower, which lifts it one vgs so that the cascode keeps its headroom from the 5 Hz setting at ff, 70 C up to RANGE=1 at ss, 1.62 V. The p lines fold through six unit sinks on vbn less a 2 I0 source, with the same cascode. After the redesign (lines bench, signoff sim at the three corners, extracted integrator) every line is within 0.03 mV of its unloaded level:

| Line | tt | ss_cold | ff_hot | tt, RANGE=1 | ff_hot, RANGE=1 |
|---|---|---|---|---|---|
| vbn | -0.006 mV | -0.006 mV | -0.007 mV | -0.005 mV | -0.006 mV |
| vbp | -0.018 mV | -0.018 mV | -0.023 mV | -0.018 mV | -0.020 mV |
| vkn | -0.002 mV | -0.002 mV | -0.003 mV | -0.002 mV | -0.002 mV |
| vkp | -0.005 mV | -0.005 mV | -0.008 mV | -0.005 mV | -0.006 mV |

The worst line at the 5 Hz setting and 70 C is 0.029, 0.028 and 0.031 mV (tt, ss_cold, ff_hot), and at 70 C with 1.62 or 1.98 V 0.033 mV at most. vqf sits within 0.02 uV of vq at 70 C at 1.62 and 1.98 V and both RANGE settings, because every junction on vqf (the pseudo-resistor, its bypass switch) sits in an isolated p-well tied to vq and sees no voltage.

## Line noise

Before the redesign the bias block gave 48.5, 48.9 and 47.9% of the output noise power at tt, ss_cold and ff_hot (twotone bench's .noise, split by device from ngspice's noise summary). A .noise copy of the twotone deck at tt with vq held by 1 kF only at the replicas and the followers' sinks took the output noise from 0.328 to 0.273 pA, and holding the master node pm for the I0 copies as well gave 0.272 pA. So vq's noise arrived through the replicas, and the I0 copies added little. vqf is now vq through an nfet pseudo-resistor (0.6/20, about 40 GOhm at its gate drive) into 10 pF, a corner near 0.4 Hz. A one-shot on range and k2 to k0 bypasses it after power-up and after every mode edge, for 10 to 27 ms in a standalone run of the one-shot at five corners before its timer device went to l = 16 with the reference diode (not measured since), and leaves the integrators' precharge alone. The four-unit replicas quarter each follower's own noise. The bias block's share is now 5.7, 5.8 and 5.6% (row bias_noise, twotone bench at 150 pA, extracted integrator), and its devices' noise and the resistors' add up to the total within 1%, which the measurement checks.

## Bias block rebuild

These failures were met while the lines were rebuilt, each in scratch runs of the lines, ac or startup bench (schematic integrator unless stated).

| Failure | Cause | Fix |
|---|---|---|
| vqf far from vq with a pfet pseudo-resistor and bypass | a pfet's threshold is too high to conduct with its source at vq, about 0.39 V | nfets in an isolated p-well tied to vq, the pseudo-resistor's gate one vgs above vq from an I0/6 diode |
| line error of several mV at light load (5 Hz setting at ff, 70 C) | with the cascode's drain driving the follower's sink directly, the cascode ran out of vds and left saturation | an nfet source follower between the cascode's drain and the sink's gate |
| vbn follower latched at power-up with a pfet source follower as level shifter | the loop had a second stable state, with the line away from its level | an nfet source follower with an I0 sink; start-up settles at every corner (startup bench) |
| start-up transient stopped (timestep too small) when pre fell | the one-shot's internal node bn rose in a few ns, which ngspice could not step through | 0.2 pF on bn |

## The loop's own distortion

With the lines held still, IMD3 at 150 pA at ff_hot was still 2.62% against the model's 0.28%. Test decks outside CI put each block's ideal law in its place, one at a time, as behavioural sources between the same nodes: the compressor as vq + UT asinh(i/4I0), the summer as its weighted sum, each integrator's multiplier/divider as 2 I0 i1/i2, its cosh cell as 2 I0 cosh, the S- cells and the expanders as their sinh. The decks ran two tones at 150 pA rms at ff_hot on the previous landing's design (extracted integrator), with real lines and with the lines held in AC:

| Ideal block | IMD3, real lines | IMD2, real lines | IMD3, lines held | IMD2, lines held |
|---|---|---|---|---|
| none | 3.43% | 1.51% | 2.61% | 2.63% |
| compressor | 3.11% | 2.19% | 2.61% | 2.67% |
| summer | 2.83% | 1.08% | 1.43% | 2.92% |
| multipliers/dividers, x held at its ideal level | 0.73% | 3.47% | 0.67% | 2.40% |
| multipliers/dividers, x left to the splitter | 0.83% | 3.09% | 0.88% | 2.50% |
| cosh cells | 4.92% | 0.91% | 3.77% | 2.17% |
| S- cells | 1.60% | 2.19% | 1.31% | 2.17% |
| band-pass expander | 2.83% | 2.76% | 2.59% | 3.20% |
| all expanders | 2.72% | 2.62% | 2.53% | 3.20% |
| every block | 0.49% | 2.02% | | |
| every block, halves balanced, no drain conductance | 0.024% | 0.020% | | |

The multiplier/divider is the largest term, and the last two rows show that its cause is no cell's law but the units' drain conductance. At ff_hot the n units had about 123 mV of vds, with their drains on compressed nodes and their sources on vbn, and the 32/1 nfet's current moves with its drain most at the splitter node x, in the S- cells' n halves and in the splitter's n diode. Holding every n drain at its quiescent level in the same deck took IMD3 from 2.61 to 0.17%. Every n unit is now 16/4, whose drain conductance is about a fifth of the 32/1 device's at the same current, and in the same deck IMD3 at 150 pA fell to 0.53 to 0.65% at ff_hot, 0.96 to 1.23% at tt and 1.50 to 1.65% at ss_cold with the old lines. The p units stay 32/1, where the pfet's slope stays flat up to the currents of RANGE=1. The model's cell laws have no drain term, so it is unchanged.

## Dynamic range

The budget below is for the present design at the declared full scale of 150 pA rms. Noise is the .noise estimate of the band-pass output at the quiescent point from 0.5 to 50 Hz, split by block from ngspice's noise summary (twotone bench, signoff sim at the three corners, extracted integrator, before the leakage replica was added to the bias block).

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output noise | 0.239 pA | 0.216 pA | 0.260 pA |
| summer | 24.8% | 24.4% | 24.5% |
| of which its input diodes (xin) | 17.4% | 17.2% | 17.2% |
| integrator 2 | 23.2% | 22.6% | 23.7% |
| integrator 1 | 21.1% | 20.6% | 21.8% |
| BP expander | 19.6% | 21.0% | 18.9% |
| bias block | 5.7% | 5.8% | 5.6% |
| compressor | 5.7% | 5.6% | 5.6% |
| flicker, all devices | 8.7% | 9.3% | 8.1% |
| IMD3 at 150 pA | 0.54% | 0.71% | 0.37% |
| SNR at 150 pA | 55.0 dB | 56.8 dB | 53.1 dB |

The noise now comes from the signal path's own units, spread evenly over the summer, both integrators and the BP expander. The dynamic range at tt, the SNR at full scale, is 55.0 dB against the 56 dB stretch row. A full scale near 170 pA would reach it at tt, where IMD3 at ss_cold would be near 0.8% by the sweep below, above the 0.7% at which full scale is declared. With the leakage replica and the K pair at 8%, f0 at ff_hot rose to 14.8 Hz, the tones sit further down its skirt, and the sign-off run gives SNR of 51.9 to 56.7 dB and a dynamic range of 54.9 dB at tt. I0 and C were not raised: the snr row holds with 1.9 dB of margin at 24.8 nW, and the aim of 52 dB is missed by 0.1 dB at ff_hot.

## Two-tone sweep

`signoff sim` of the level sweep (bench/twotone_sweep.sp, the configuration that `make corners` writes) at tt, ss_cold and ff_hot with the extracted integrator, run once on the present design before the leakage replica. The level is the rms of both tones together as a fraction m of I0, and it follows I0 with temperature, so m = 1 is 136 pA at ss_cold (0 C), 150 pA at tt and 171 pA at ff_hot (70 C). IMD2 is the worse of the f1 + f2 and f2 - f1 products over the mean tone.

| m | IMD3 tt | IMD3 ss_cold | IMD3 ff_hot | IMD2 tt | IMD2 ss_cold | IMD2 ff_hot | SNR tt | SNR ss_cold | SNR ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 0.10 | 0.016% | 0.020% | 0.011% | 0.14% | 0.11% | 0.19% | 34.9 dB | 36.0 dB | 34.2 dB |
| 0.20 | 0.059% | 0.077% | 0.039% | 0.28% | 0.21% | 0.37% | 41.0 dB | 42.0 dB | 40.2 dB |
| 0.30 | 0.12% | 0.16% | 0.078% | 0.40% | 0.30% | 0.54% | 44.5 dB | 45.5 dB | 43.7 dB |
| 0.47 | 0.24% | 0.31% | 0.16% | 0.57% | 0.42% | 0.78% | 48.4 dB | 49.4 dB | 47.7 dB |
| 0.60 | 0.33% | 0.42% | 0.22% | 0.67% | 0.50% | 0.92% | 50.6 dB | 51.6 dB | 49.8 dB |
| 0.80 | 0.45% | 0.57% | 0.33% | 0.79% | 0.60% | 1.10% | 53.1 dB | 54.1 dB | 52.3 dB |
| 1.00 | 0.54% | 0.67% | 0.45% | 0.87% | 0.68% | 1.22% | 55.0 dB | 56.0 dB | 54.3 dB |
| 1.20 | 0.60% | 0.75% | 0.60% | 0.94% | 0.74% | 1.32% | 56.6 dB | 57.6 dB | 55.9 dB |
| 1.40 | 0.66% | 0.85% | 0.76% | 0.99% | 0.80% | 1.40% | 58.0 dB | 58.9 dB | 57.2 dB |

In the previous landing IMD3 reached 1% near 80 pA at ff_hot. It now grows nearly in proportion to the level above m = 0.5, and reaches 0.7% between m = 1.0 and 1.2 at ss_cold, the worst corner. Full scale is declared at 150 pA rms at every corner (bench/fullscale.inc), where the twotone bench gives IMD3 of 0.37 to 0.71%. IMD2 at ff_hot is the largest product, 1.15% at full scale, and is stated in the datasheet.

## Attempts at the snr row

The row needs 50 dB at every corner. The first three attempts were on the cosh cell's p width (section on two-tone linearity). The later ones, each judged at tt, ss_cold and ff_hot:

| Attempt | Change | Result |
|---|---|---|
| 4 | integration capacitor 7% larger, centring f0 on the tones | ff_hot loses less tone level, f0 11.4 to 13.0 Hz (sign-off run); kept |
| 5 | every translinear unit 32/1 in place of 8/8, full scale raised to 70 pA | 1% IMD3 from 55 pA to 80 pA at the worst corner, SNR from 38.5 to 44.7 dB at ff_hot (sign-off run); kept |
| 6 | integration capacitors returned to vq in place of vss, so that noise on vq moves the states with the lines | noise 0.322 to 0.267 pA at tt, but IMD3 at 40 pA rose from 0.21 to 0.26% as the states' currents moved vq, and the SNR at the 1% IMD3 level stayed at 50.2 to 50.4 dB at tt (scratch two-tone runs of an earlier 32/1 variant); not kept |
| 7 | bias lines rebuilt (cascoded four-unit replicas on a filtered vq), n units 16/4, full scale raised to 150 pA | noise 0.216 to 0.260 pA, IMD3 0.37 to 0.71% and SNR 53.1 to 56.8 dB at full scale (twotone bench, signoff sim, extracted integrator); kept, row met |

The extra 7% of C from attempt 4 stays. With accurate lines f0 rose by about 7%, and with that C it sits at 13.2 Hz at tt, 11.8 Hz at ss_cold and 14.7 Hz at ff_hot (ac bench, extracted integrator).

## Operating points that Newton could not find

With the 32/1 units the filter's operating point failed at 1.95 V and above at ff, 70 C, and at RANGE=1 at tt and ss_cold, although a transient from power-up settled at vq at each of them. Newton started the bias block's followers far from their solution and diverged. The previous landing added a nodeset table made from the operating points of three corners, which a chip team's own deck would not have, and even with it RANGE=1 at 1.98 V and 0 C failed at ss, tt and ff.

The table is gone. With the cascoded replicas each follower's loop has a well-defined starting point, and the operating point now converges without any nodeset by ngspice's own gmin stepping at every point of the corner sweep (ss, tt and ff at 1.62 and 1.98 V and 0 and 70 C, both RANGE settings, ac bench, extracted integrator). Two parts of the redesign had to change for that:

| Failure | Cause | Fix |
|---|---|---|
| RANGE=1 operating point not found at tt and ss_cold | the two long nfet range switches (0.6/20) sat a body-raised threshold below pm and barely conducted on Newton's path | one pfet switch from rangeb |
| f0 ratio 3.19 at ss_cold with a plain pfet range switch (4/1) | its threshold left it nearly off at the mirror's gate level | the switch in pfet_01v8_lvt |

After the reference diode and its range copies went from 8/8 to 16/16 (section on mismatch below), the operating point at RANGE=1 was not found at tt and ss_cold at 1.98 V and 70 C (make corners), while it converged there with either that change or the leakage replica alone (scratch copies of the corner run's deck). On the design with the en pin every point of the corner sweep converges again (make corners), so the pair is no longer listed.

## Range ratio above 11 at ff_hot

With the 32/1 units the f0 ratio came out 10.73 at tt and 11.77 at ff_hot with eleven range units (ac bench, schematic). The tenth unit had made up for the nfet's slope rising with current, which the 32/1 units no longer show. The range mirror is back to ten units, and the ratio is 9.71 to 10.71 (sign-off run).

## Compressor node ringing after the unit change

With two 32/1 units a half the compressor node's conductance doubled, and the loopstep bench showed 33 to 40% overshoot with a 0.05 pF source against the 15% bound. The MIM capacitor on the node went from 22 to 45 um, 2.4 pF on the node in all, and the overshoot is 9.5 to 10.7% (sign-off run).

## Bias followers ringing in the bias bench

After the unit change the bias bench showed vkp rebounding by 29 to 54%. The bench still loaded the lines with 8/8 copies, far smaller wells and junctions than the new units. With its loads redrawn in 32/1 units the rebounds are 0 to 9.4% (sign-off run).

## Gain over mismatch

The first cut had 1 of 20 samples at +1.05 dB. These attempts were judged on the ac bench's 20 samples at tt (schematic, 8/8 units unless stated):

| Attempt | Change | Result |
|---|---|---|
| 1 | notch and AP from the summer's identities, four-unit compressor, S+ cell, K pair and BP expander | gain +0.44 dB, samples +0.19 to +0.72 dB |
| 2 | as 1, K pair 5% wide | gain +0.01 dB, samples -0.25 to +0.28 dB, but the notch was only 19.2 dB below BP at ff_hot |
| 3 | old notch and AP wiring, four-unit devices, K pair 5% wide | gain +0.06 dB, samples -0.20 to +0.33 dB, notch 24 to 27 dB down |
| 4 | 32/1 units, compressor and S+ cell two units a half, K pair and BP expander single units, K pair 5% wide | gain -0.09 to -0.44 dB at the corners, samples -0.72 to +0.33 dB (sign-off run, extracted integrator) |

In attempt 2 the notch failed because K·S(cbp) lags S(iin) by about twice the in-loop sum at the band-pass peak (2.6 against 7.9 degrees), which leaves a quadrature residual that ihp + ilp does not have. The BP gain at f0 is K times the real Q, so the same in-loop capacitance that raises Q raises the gain, and the 5% wider K pair returns both. A four-unit device drawn as one 64/2 transistor does not match the 32/1 units (the compressor node rested 20 mV below vq in a scratch run), so the compressor and the S+ cell use two parallel units a half, whose factor of two cancels between them exactly.

## Layout

The integrator is drawn by layout/rutin_integrator.py and signed off by `signoff run signoff/integrator.toml`.

| Failure | Cause | Fix |
|---|---|---|
| unity-gain frequency 4% low on the extracted netlist | met4 over each MIM unit's met3 plate counted as wiring, 4.3 pF on vout | each unit contacted by one 1.2 um met4 strip, 0.30 pF on vout |
| unity-gain frequency 16% high on the extracted netlist | 32 um units drawn as four 8 um fingers fall in another model bin and carry 16% more at the same gate voltage | each unit drawn as one 32 um finger |
| Magic latch-up errors (LU.2, LU.3) | 32 um tall diffusion more than 15 um from a tap | tap strips across the rows, between the matched groups |
| block bench at 6.5 Hz on the schematic too | the compressor at its input converts at 4 I0 since it has two units a half | the bench's source is two units of current |

The denominator mirrors' upper devices (32/1) are still drawn as four 8 um fingers. They match each other, so the unity-gain frequency agrees with the schematic within 0.4%, but they sit in the other model bin. The n units were redrawn at 16/4, one 16 um finger a unit, when they changed in the schematic; LVS matched and the sign-off of the core passed on the first run. Two integrators take 0.28 mm² (137,920 um² each), over the architecture's 0.2 mm² area budget, which is a plan figure and not a row. About two thirds of the width beside the device rows under the capacitor array is empty.

## Crossings

`make crossings` ran each block's shortest bench once, outside CI, at the crossings that the ranges allow, on the present design with the extracted integrator. The full table is doc/crossings.md.

| Crossing | f0 | Q | Gain | f0 ratio | Q, RANGE=1 | vdd - vbp, RANGE=1 | Worst line rebound | Worst step overshoot | Integrator unity gain |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 0 C, passives high | 11.80 Hz | 1.98 | -0.13 dB | 9.59 | 1.96 | 0.38 V | 2.32% | 4.06% | 11.79 Hz |
| ff, 1.62 V, 70 C, passives low | 14.49 Hz | 2.05 | -0.08 dB | 9.86 | 2.02 | 0.64 V | 10.8% | 4.00% | 14.57 Hz |
| ss, 1.62 V, 0 C, passives low | 14.83 Hz | 2.02 | +0.07 dB | 9.58 | 2.00 | 0.38 V | 47.4% | 3.95% | 14.82 Hz |
| ff, 1.98 V, 70 C, passives high | 11.56 Hz | 2.01 | -0.27 dB | 9.86 | 1.97 | 1.00 V | 4.56% | 4.11% | 11.63 Hz |

Two rows miss there. At ss, 1.62 V, 0 C with the passives low the vbn follower rebounds by 47% after a load step, against 20%: its compensation capacitor is a MIM device on dn, which shrinks with the passives while the follower's loop gain is highest at ss and cold. The release of pre misses its bounds of 15 to 60 ms at two crossings, 67.9 ms at ss with the passives low and 1.1 ms at ff, 1.98 V, 70 C with the passives high, where the timer is discharged from nd as at ff_hot. Neither is mended, and both stand in the pending list under crossings. The first crossing run also missed the rebound rows at ss_cold, because the bias bench stepped its loads at 42 ms while pre, slower with the 16/16 reference diode, fell at 44 to 51 ms. The bench now steps its loads from 66 ms, after the 60 ms bound on pre.

## Leakage at the 5 Hz setting

The previous landing's notes named junction leakage of the 32 um units as the likely cause of f0 at 3.7 to 3.9 Hz at the 5 Hz setting at 70 C. The held-line runs above show that the line DC error was the main cause: at the unloaded lines' levels f0 there was 4.99 Hz. With the lines rebuilt the tuning law at 70 C still missed by -7.0, -6.4 and -8.2% (ac5 bench at tt, ss_cold and ff_hot, 70 C, extracted integrator), while at 27 C it was +0.4%. f0 behaved as I0 less a fixed 7 to 9 pA.

Test decks outside CI (tt, 70 C, schematic integrator) zeroed the junction areas of chosen devices, held the lines at an ideal unit's level and read each device's current against iref. They put 5.3 of the 6.9 points on junction leakage. The vbn replicas and their cascode lose 3.4 pA a unit to their own drains, so every unit runs at 0.962 I0 against 0.989 at 13 Hz (5.0 points alone). The cosh cells' cascode nodes add 9 pA to the denominator (4.5 points alone). The vbp follower's and the multiplier's junctions offset 2.2 and 1.5 points, and the reference chain, the mirrors, vqf, the precharge switch and xrs add under 0.2 point each. The other 1.6 points are no leakage: at 70 C and 5 Hz the n units' vgs, which is also the splitter diodes' vds, falls to 0.139 V (4.7 UT), and the diodes' drain term takes 1.3% of the multiplier's gain against 0.3% at 13 Hz.

The fix is a leakage replica on pm, the n+ junctions of 2.75 unit drains with the gate off, which adds to I0 about 7.6 pA at 70 C and 80 times less at 27 C. Its size was swept at tt, 70 C (2, 2.5 and 3 unit drains gave -1.6, -0.3 and +1.0%) and set between the corners. The tuning law is now +0.28, +0.83 and -0.70% at 70 C and f0 at the 5 Hz setting 5.08, 4.60 and 5.63 Hz (ac5 bench, signoff sim, extracted integrator). The 27 C figures do not move. At ff_hot f0 at the 5 Hz setting is above the 5.5 Hz goal, because leakage had held ff_hot's f0 at 70 C down by 4.5%. The corners' own f0 spread, 11.86 to 14.74 Hz at the 13 Hz setting at 70 C, is a ratio of 1.24, wider than the goal's 5.5/4.5 = 1.22, so no centring of C meets that goal at every corner untrimmed. It stays on the pending list with its figure.

## The model and where its parameters come from

The SystemVerilog model (model/) writes the filter's state equations with the units' law, ln(i/I0) + (i - I0)/ILIM = x/UT for the n half and -x/UT for the p half. The compressor solves 2 S(vin) = iin, the summer solves S(vhp) = GSUM (2 S(vin) - K S(vbp) - KLP S(vlp)), each integrator steps CAP dv/dt = 2 I0 S(xn)/C(v) + ILEAK, and the expanders give GOUT times S of their node. The band-pass integrator reads the summer through a node of capacitance CNODE_BP, which carries the summer node's pole. The cosh cell has its own slopes and p over n weight (UTN_C, UTP_C, C_RATIO).

The model bench takes every parameter from block benches at the corner (bench/model/, with the netlists that signoff gives): the compressor's sweep over 32 I0 each way gives UTN, UTP, ILIM and I0 (fit within 0.12 mV rms at tt) and the expander's GOUT; the bias block gives the RANGE mirror and the K line ratio; the integrator gives its unity-gain frequency read as node voltages (CAP), the current that holds its output at vq (ILEAK) and its gain at states held 35 to 100 mV off vq (the cosh cell's law); and the summer gives K, KLP, GSUM and its node's lag at 100 Hz (CNODE_BP). The parameters of each corner are tabled in the model record, doc/model.md, which `make model` writes.

## Model f0 above the transistors' at ff_hot

The first parameter set took the integrator's unity-gain frequency as the integrator's own bench reads it, through an expander, and the summer's weights as exact. From those block figures f0 would be 13.64 Hz at ff_hot against the transistors' 12.95 Hz, 5.3% (computed by hand from the block benches' figures, no model run). Two things were missing. The summer's node gain, from vin to vhp, is 0.92 to 0.97 and not 1, because the S+ cell's halves reach the node through mirrors, and the expander's own gain entered the current reading. The integrator bench now reads its unity-gain frequency as the ratio of node voltages, and the summer bench gives GSUM. The model bench then gave model_f0 within 0.79 to 1.87% (model bench, three corners). With the summer node's lag and the cosh cell's law added, it is 1.02 to 2.08% (make model run).

## Model Q and RANGE ratio

The model's Q is 1.87 to 1.91 against the transistors' 1.93 to 1.97 (make model run). Part of the gap is the in-loop node capacitance inside the integrators' cells, which the integrator bench does not see as a lag at its unity-gain frequency (under 0.02 degrees), so the model has only the summer node's pole. The RANGE ratio is 9.75 to 10.10 in the model against 9.71 to 10.71 in the transistors; at ff_hot the model follows the mirror's 10.21 and the compression limit, while the transistors' f0 at RANGE=0 is pulled down further by leakage at 70 C. Both are stretch rows, bounded by goals.

## The integrator's gain at held states

The integrator bench holds vout 35, 70 and 100 mV either side of vq and reads the unity-gain frequency through the expander. A cosh cell that follows the sinh cells' law would keep it flat, apart from the n and p slopes' difference. At tt it falls to 0.903 of its value at vq at 100 mV below and rises to 1.027 above; at ff_hot it falls to 0.794 below (model bench). Three parameters of the cosh cell fit it within 0.07% rms at tt, but at ff_hot the drop at 100 mV below vq is steeper than a pair of exponentials follows, and a fit over all six states missed by 3.05% rms, which stopped the model bench there. The law is now fitted within 70 mV of vq, where the full-scale states stay, and misses by 0.70% rms at ff_hot.

## Model IMD3 against the transistors'

In the previous landing the model's IMD3 was 0.04 to 0.10% at m = 0.47, where the transistors gave 0.49 to 1.06%. A scratch copy of the two-tone bench that saved the compressed nodes and the lines showed the lines moving 150 to 240 uV with the tones, which the model holds still. With the lines rebuilt and the n units at 16/4, the model and the transistors now agree within 25% at ff_hot over the whole sweep (0.34 against 0.27% at m = 1.00), while at ss_cold and tt the model gives 0.43 and 0.24 times the transistors' figure at m = 1.40 and less at lower levels (make model run against the make corners sweep, doc/model.md). The ideal-block runs above name the remaining cause: the units' drain conductance, which the model's cell laws do not hold. It is smaller at l = 4 um but not gone, and it weighs most where the n units have the least vds. Linearity figures come from the transistors.

## Mismatch spread

The plan budgets sigma(f0)/f0 at 2%, sigma(Q)/Q at 3%, sigma of the BP gain at 0.2 dB and sigma of the f0 ratio at 2%. The previous landing's 20 samples gave 6.8%, 6.3%, 0.23 dB and 1.3%. The source was found by sensitivity: in a copy of signoff's tt deck each of 262 conducting devices in turn had its threshold moved by 1 mV through its delvto, and the change of f0, Q and gain was scaled by the kit's threshold sigma for that device (3.36 mV um for the nfet, 5.86 mV um for the pfet, over the root of its area) and summed in quadrature by block. Read with the threshold draws of the 20 samples, this linear sum predicts every sample's f0, Q, gain and ratio with a correlation of 0.997 or better.

| Block | f0 | Q | gain | ratio |
|---|---|---|---|---|
| bias: vbn and vbp followers' replicas and sinks | 1.89% | 1.30% | 0.015 dB | 0.11% |
| bias: reference diode and range copies (8/8) | 1.51% | 0.00% | 0.001 dB | 1.03% |
| bias: master diode and I0 sources | 1.06% | 0.61% | 0.006 dB | 0.19% |
| bias: K followers and K banks | 0.01% | 1.51% | 0.010 dB | 0.01% |
| integrators: multipliers/dividers | 2.89% | 3.12% | 0.031 dB | 0.33% |
| integrators: cosh cells and sinh pairs | 1.73% | 1.90% | 0.015 dB | 0.13% |
| summer | 1.18% | 2.22% | 0.232 dB | 0.10% |
| compressor and BP expander | 0.03% | 0.04% | 0.217 dB | 0.04% |
| total | 4.44% | 4.74% | 0.322 dB | 1.12% |

The bias block's mirrors can grow freely, but 65% of the f0 variance comes from units inside the loop, mostly the 32/1 p units. The reference diode and its range copies went from 8/8 to 16/16, which took sigma(f0)/f0 from 4.33 to 3.70% and the ratio's from 1.31 to 0.77% on the same 20 samples (ac bench, signoff sim, extracted integrator). Enlarging every mirror's long half four times was tried too and not kept: the master node pm then started 1.56 V up at power-up, I0 took 150 ms to bring it down, pre fell first and the integrators latched 0.25 to 0.39 V below vq (startup bench at tt).

Meeting 2% on f0 needs the loop's units five to six times larger at the same W/L. Each loop node carries 1.02 pF of unit gates today, and with the wiring the in-loop sum is 0.037 of C, the plan's budget. Five times the units would make it about 0.16 of C, which the K pair would have to absorb as a 20 to 25% wider device, with Q following the gates' capacitance over the corners and RANGE=1. Holding 0.037 instead needs C and I0 five times larger, about 100 nW against the 50 nW row. Neither was taken. The gain spread comes from the BP expander, the compressor and S+ pair and the K pair; four times their area would give about 0.21 dB. The make corners mismatch run gives sigma(f0)/f0 3.7%, sigma(Q)/Q 5.2%, sigma(gain) 0.30 dB and sigma(ratio)/ratio 0.77%, and the gain over the samples is -0.59 to +0.58 dB, centred since the K pair went from 5 to 8% wide, which set Q at 1.98 to 2.05 and the gain at -0.13 to -0.06 dB at the corners (ac bench, extracted integrator).

## Large signals before the redesign

The overload and edge-rate benches were first run on the design of the previous landing with the en pin added and tied high (class-A followers, the edge-kicked one-shot), at tt, RANGE=0 and code 2 unless a column says otherwise (`signoff sim signoff/rutin.toml overload` and `edgerate --corner tt --samples 0`, extracted integrator). A recovery of 600 ms is the end of the bench's window after release: the outputs had not come within 2% of I0 of rest by then.

| Overload case | Recovery | Supply back within 10% | vbn move | vkn move | vbp move | vkp move | Supply peak |
|---|---|---|---|---|---|---|---|
| 100 times, step | over 600 ms | over 600 ms | 305 mV | 203 mV | 241 mV | 80 mV | 258 nA |
| 10 times, step | 296 ms | 70 ms | | | | | |
| 100 times, burst at f0 | over 600 ms | over 600 ms | 311 mV | 204 mV | 128 mV | 188 mV | 364 nA |
| 100 times, code 0 | over 600 ms | over 600 ms | 318 mV | 185 mV | 240 mV | 318 mV | 560 nA |
| 100 times, code 7 | 143 ms | 64 ms | 217 mV | 188 mV | 241 mV | 36 mV | 210 nA |
| 100 times, RANGE=1, level times ten | 42 ms | 18 ms | 479 mV | 293 mV | 244 mV | 172 mV | 2.5 uA |

A copy of the 100-times deck with vbn, vkn, vbp and vkp each held by 1 kF (a test deck, not in CI) recovered in 405 ms and brought the supply back in 175 ms, from a peak of 190 nA: with the lines still, the filter rings down as the linear estimate ln(A/(0.02 I0))·2Q/ω0 of about 410 ms says. The run of the unheld deck took 16 minutes of transient against 2 minutes held, its steps cut by the lines' oscillation.

| Edge-rate case | Worst settling | Note |
|---|---|---|
| RANGE 0 to 1 to 0, 1 ms ramps | 799 ms | the 1 to 0 edge; the 0 to 1 edge settles in 61 ms |
| RANGE pairs with 10 ms, 100 us and 1 us ramps | 794 ms (10 ms), 318 ms (100 us), 318 ms (1 us) | the slow edges do not fire the one-shot |
| RANGE at code 0, four ramp rates | not finished | ngspice had not ended after 30 minutes |
| k0 from code 2 to 3 to 2, four ramp rates | 22 ms | |
| RANGE 0 to 1, 20 ms after the supply ramp | 32 ms | pre is still high |

The margin bench (each follower's loop gain by the ratio of its line's impedance with the driver's own loop held and closed, at K codes 0, 2 and 7, both RANGE settings and DC loads of 1, 10 and 100 times the idle current) was run on the same design at tt with the flag's lines removed, a test copy not in CI. The worst phase margin was 67 degrees, on vkp at code 7 and RANGE=0, at rest; vbn, vkn and vbp kept 87, 84 and 74 degrees at worst. With 100 times its idle current drawn at DC the vkp follower had no crossover at all. These are small-signal margins at a fixed load: the class-A followers' failure under overload is one of current, not of margin.

## Class-AB drivers not yet landed

A first cut of class-AB line drivers (a sense unit 1.2 times a replica against an I0 pull-up, driving an extra sink or source on the output device alone, and an overload flag from long copies of the output devices) was merged and then taken out again. With it the bias bench's transient from power-up stopped at 33.7 ms at tt with "timestep too small": the flag stayed high through start-up, because the p copies' nodes sat at 0.7 to 1.05 V and 0.22 V against their thresholds, so pre never fell, and vbn jumped between 0.09 and 0.16 V in the last half millisecond (bias bench, tt, schematic). The drivers are being redesigned on their own, with the margin bench, and this landing keeps the class-A followers of the previous one. The overload rows therefore stay unmet and pending, with the figures of the section above.

## Overload flag on the class-A followers

Three attempts were made to take the fast restore's overload flag from the class-A followers alone, each in the bias bench at tt (schematic).

| Attempt | Result |
|---|---|
| long copies of the four output devices (three 0.42/20 in series for the n lines) against I0-derived thresholds, a CMOS NAND to ovl | the transient stopped 7.4 us into the 10 us supply ramp; the inner nodes of the series copies and of the NAND stack have no path but gmin there |
| single 0.42/20 copies and a wired OR of four pfets against an I0/8 sink | the supply ramp passed, but the vkn copy sat at its threshold at rest, a 1.5 I0 load step on vkn at 72 ms raised ovl slowly, and the transient stopped as ovl crossed the restart gate's threshold |
| the vkn threshold raised four times and two inverters after the wired OR | the operating point was not found, by gmin or by source stepping, in the bias and overload benches |

The flag waits for the class-AB drivers, whose boost devices carry the overload current and give a copy a clean level. ovl is tied low meanwhile.

## Change detector and restore taken out

A level-sensitive change detector replaced the edge-kicked one-shot on a branch (each pin against a delayed copy of itself on a 50 fF node, ratioed gates on copies of iref, an nfet-read timer, retriggerable), and its rng output restarted the precharge through a gate with en. Merged with the bias block, its first cut stopped the bias bench's transient at 41 ms, as pre fell, with "timestep too small"; pre was then ored in at a second bypass switch, rng read against a copy of iref, and the timer held back by an iref copy, after which the bias, start-up and enable benches ran at the three corners. With it, and the class-A followers kept (`signoff sim` of each bench, extracted integrator):

| Row | Before | After |
|---|---|---|
| edge_rate, RANGE 0 to 1 to 0 with 1 ms ramps, tt | 799 ms | 181 ms |
| edge_rate, ss_cold | | 174 ms |
| mode_edge, tt, ss_cold, ff_hot | 448 ms, stopped by the supply guard, 502 ms | 448, 498 and 475 ms |
| overload, 100-times step, ss_cold | oscillating to 0.97 uA (case 36) | no recovery within 600 ms, supply guard stop at 2.4 uA |
| power, tt | 24.8 nW | 24.7 nW |
| power with en low, tt, ss_cold, ff_hot | | 0.053, 0.010 and 2.53 nW |
| settling after en rises, tt, ss_cold, ff_hot | | 314, 349 and 277 ms |

With the edge-kicked one-shot, which this landing keeps, the enable bench gives 296, 345 and 263 ms after en rises and 0.19, 0.049 and 4.13 nW with en low at tt, ss_cold and ff_hot.

The edge-rate run at tt took 2 minutes of transient. The whole sign-off run then failed: the filter's operating point was not found in the ac bench at ff_hot at K code 1 (the first two codes converged, and source stepping failed as well), in the ac5 bench at ss_cold at 70 C, and in 3 of the 20 mismatch samples, where the previous one-shot converges everywhere. There was no time left in that landing to find which of the detector's nodes Newton could not settle, so the detector and the restore were taken out again and the edge-kicked one-shot is back; its edge-rate and mode-edge rows are pending. The detector's design stays in the history of the repository. The same sign-off run found the lines bench's unloaded bias block without the en pin, fixed since.


## Divider followers losing damping as their current grows

Each quadrant of rutin_muldiv holds its source node (sa, sb) one gate-source drop below its numerator node with a flipped follower: xa4 carries the copy of i2 from xat into da, and xaf, whose gate is da, sinks the rest from sa. That is a feedback loop of two nodes with its high impedance on da, and the filter's states push i2 to tens of nA in a supply ramp, an overload or a RANGE edge. The muldiv bench drives the block under the real bias block at RANGE=0 and code 2 with i1 = ±0.9·i2 from current sources (0.5 pF on each pin), injects an ac current into sa or sb and reads the pole pair's Q from the phase slope at the impedance peak, Q = -(1/2)·dφ/d ln f, which is negative for a right-half-plane pair. At rest both quadrants are read at both signs of i1, above rest only the quadrant that carries i1, since the other one is cut off. The row bounds Q at 1.0, which a two-pole loop reaches at 52 degrees of phase margin.

| i2 | Block alone, tt | With the drawn core's wiring |
|---|---|---|
| 2 I0 (rest) | 1.88 to 2.11 | 1.04 to 1.19 |
| 60 I0 | 16.7 and 19.3 | 2.76 to 3.16 |
| 600 I0 | -15.9 and -14.3, a right-half-plane pair | 3.51 to 4.80 |

The first column is a test copy of the bench without its wiring capacitors, the second the bench at tt, ss_cold and ff_hot with the drawn core's wiring, 23 and 21 fF on sa and sb and 61 fF on da and db (sign-off run, schematic block). The row is not met, and the circuit is as it was: three attempts damped the loops but made a listed miss worse, as the next table shows.

Test copies of the block alone at tt (not in CI) found the cause. Holding one node at a time by 1 kF at 600 I0 (i1, i2, x2, ba, the mirror's cascode node am, vbn and vbp) left the pair where it was, so it belongs to sa and da alone. A two-node model of that loop gives Q² = (g_mf/g_s4)·(C_sa/C_da), which does not depend on the current, so the rise with current comes from what the model leaves out, the devices' own charge. Sizing xaf pointed the same way: at 1/2 um, faster and with less gate on da, the pair was in the right half-plane already at 60 I0, and larger gates on da helped. A capacitor from da to sa (0.2 pF) gave 1.7 to 2.5, and 0.5 pF on sa made the pair worse. The loop needs its dominant pole on da. Ideal capacitors on da and db gave, at tt with no wiring:

| Capacitor on da and db | Rest | 60 I0 | 600 I0 |
|---|---|---|---|
| 0.2 pF | 0.69 and 0.84 | 1.24 and 1.34 | 1.41 and 1.56 |
| 0.3 pF | 0.61 and 0.88 | 0.96 and 1.04 | 1.07 and 1.16 |
| 0.5 pF | 0.58 and 0.86 | 0.71 and 0.76 | 0.77 and 0.82 |
| 1 pF | 0.37 and 0.68 | 0.49 and 0.50 | 0.51 and 0.53 |

Every damping that meets the row moves the impedance peak at rest from about 14 kHz to 2 to 4 kHz. Each attempt was drawn and extracted, attempt 1 also through the core's own sign-off (DRC clean, LVS matched), and run through the muldiv bench and the mode-edge bench at tt (`signoff sim`, extracted integrator):

| Attempt | Largest Q | Mode edges at tt |
|---|---|---|
| before | 4.53 at tt, 4.80 at ff_hot | every edge settles, worst 448.6 ms (code 5 to 0), RANGE 0 to 1 in 51.6 ms |
| 1: a 15.5 um cap_mim_m3_1 unit, about 0.5 pF, on da and db | 0.87 at tt, ss_cold and ff_hot | RANGE 0 to 1 never settles; the run stops on the 2 uA supply guard |
| 2: xaf and xbf at 1/16 um and a 12 um unit, about 0.3 pF | 0.95 at tt | RANGE 0 to 1 never settles; code 5 to 0 in 477.6 ms |
| 3: xaf and xbf at 16/20 um, their gates as the capacitor | 0.90 at tt | RANGE 0 to 1 never settles; code 5 to 0 in 457.1 ms |

After a RANGE edge the filter restarts three decades of sinh from rest (design review, case 39). Before the change the loop swings for about 25 ms, with the supply at up to 1.6 uA, vbn moving between 0.08 and 0.67 V and the cut-off quadrants' da and db going to vdd, and then dies away; with any of the three attempts the same swing grows instead. With attempt 1 the run still grew past 10 uA at 34.7 ms with the guard raised to 10 uA, and it stopped the same way with reltol halved, while the design before the change settled with reltol halved (51.3 ms) and with trtol = 3 (48.4 ms) (test copies of the mode-edge bench). On the schematic integrator attempt 1 settled (RANGE 0 to 1 in 41.5 ms), so the margin is small either way. With attempt 1 the start-up at tt settled in 160.7 ms. With attempt 1 two benches needed other simulator settings as well: the start-up at ff_hot stalled at pre's falling edge at chgtol = 1e-20, and the lines bench lost its RANGE=1 operating point at ss_cold, which each bias block alone still found and noopiter found for both. Since each attempt turns the mode-edge row's tt point from settled to not settled, all three are left out. The damped followers belong with the fast restore on RANGE edges (cases 37 and 39), which takes the loop out of that swing, and the row stays pending with its best figure until then.

In the whole filter the followers ring in every supply ramp. A copy of the start-up bench that also records the supply current and vbp ran at ss, 1.98 V and 0 C with the passives high (`--corner ss_cold --at vdd=1.98`, extracted integrator, not in CI): between 2.6 and 4.6 ms after the ramp vbp reversed its direction 2,058 times and ngspice took 267,353 steps, a run of about 30 minutes, against 11 reversals, 3,431 steps and 4 minutes with attempt 1. The outputs settled in 212.8 ms, and 170.7 ms with attempt 1. At tt the start-up bench stopped 4.52 ms after the ramp with "timestep too small" at en's source in that episode, at chgtol = 1e-20. The bench now sets chgtol = 1e-16, as the benches with pin edges do. ngspice then steps through the ringing, the start-up at tt settles in 188.1 ms, and ss_cold and ff_hot give 215.55 and 247.52 ms against 215.55 and 247.51 ms at 1e-20 (signoff sim, extracted integrator).
