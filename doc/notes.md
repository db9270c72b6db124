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

twotone and step were run at tt with reltol halved to 5e-6 and the maximum time step halved to 0.25 ms (schematic, run once outside CI). IMD3 moved from 0.4366% to 0.4366%, SNR from 42.138 dB to 42.134 dB and the step's settling time from 202.89 ms to 202.52 ms, each far below a tenth of its margin. On the present design, with the extracted integrator and at the 70 pA full scale, the same halving (scratch copies of the sign-off run's decks at tt) moved IMD3 from 0.4819% to 0.4826%, SNR from 45.825 dB to 45.822 dB and the step's settling time from 177.81 ms to 177.73 ms.

## In-loop node capacitances

Each node's capacitance is read at the quiescent point from its impedance to an ac current injected at 100 kHz, where the node's own conductance is negligible. C is the integrating node's own capacitance. The first table is the first cut at tt (94.1 pF of C, 8/8 units). The second is the present design, from the same injection in a scratch copy of the two-tone deck at tt with the integrator's schematic, and with the wiring of the extracted integrator added from `signoff run signoff/integrator.toml` (its wiring capacitance per net).

| Node | First cut | C_node/C | Present, schematic | Extracted wiring | C_node/C, extracted |
|---|---|---|---|---|---|
| chp (summer output) | 1.41 pF | 0.0148 | 1.02 pF | outside the integrator | 0.0102 |
| x (splitter, each integrator) | 0.65 pF | 0.0068 | 0.45 pF | 52 fF | 0.0050 |
| ba (quadrant 1 output gate) | 0.42 pF | 0.0044 | 0.31 pF | 51 fF | 0.0036 |
| x2 (quadrant 2 reflection) | 0.41 pF | 0.0043 | 0.27 pF | 45 fF | 0.0031 |
| bb (quadrant 2 output gate) | 0.42 pF | 0.0044 | 0.31 pF | 55 fF | 0.0036 |
| y (quadrant 2 output mirror) | 0.24 pF | 0.0025 | 0.18 pF | 31 fF | 0.0021 |
| d (denominator, not in the signal path) | 0.92 pF | 0.0097 | 0.92 pF | | 0.0092 |

C is now 100.1 pF. The two quadrants carry half the signal each, so an integrator adds the mean of its two paths. In the first cut that was 0.0146 an integrator and the sum over chp and both integrators was 0.044, above the 0.037 budget of the architecture. In the present design the sum is 0.030 on the schematic and 0.033 with the extracted wiring, inside the budget: the 32/1 units have half the gate area of the 8/8 ones. chp still carries the summer's diodes, the S+ cell's, K pair's and LP pair's drains and three expander gates (HP, notch, AP). The present Q is 1.93 to 1.97 at the corners (sign-off run).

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

## Dynamic range

The budget below is for the present design at 70 pA, the declared full scale. Noise is the .noise estimate of the band-pass output at the quiescent point from 0.5 to 50 Hz, split by block from the per-device contributions (scratch copies of the two-tone deck at each corner, integrator schematic). The 1% IMD3 level comes from the sweep below. The SNR is from the sign-off run with the extracted integrator.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output noise | 0.327 pA | 0.297 pA | 0.350 pA |
| bias block | 48.4% | 48.9% | 47.8% |
| of which the iref diode and its range copy (xra, xr0a) | 19.6% | 19.6% | 20.3% |
| of which the vq diode and its source (xq, xpq) | 7.5% | 7.9% | 7.2% |
| summer | 13.1% | 12.9% | 12.5% |
| integrator 2 | 12.8% | 12.3% | 13.2% |
| integrator 1 | 11.5% | 11.1% | 12.3% |
| BP expander | 11.2% | 11.8% | 11.4% |
| compressor | 3.0% | 2.9% | 2.8% |
| flicker, all devices | 12.0% | 12.8% | 11.5% |
| Input rms at 1% IMD3 | 120 pA | 91 pA | 80 pA |
| SNR at 70 pA | 45.8 dB | 47.2 dB | 44.7 dB |

The iref diode's own noise reaches the output through vq, which every line follows while the states sit on capacitors to vss. The tone loss at ff_hot (f0 at 13.0 Hz against 11.4 Hz at ss_cold) and its higher noise still make ff_hot the worst corner. Reaching 50 dB at ff_hot at this full scale needs the noise down by 5.3 dB, or full scale up by the same with IMD3 held.

## Two-tone sweep

`signoff sim signoff/rutin.toml twotone --corner tt,ss_cold,ff_hot --samples 0 --at fs_rms=40p,60p,80p,100p,120p,150p`, run once outside CI on the present design with the integrator's schematic (before it was drawn in the 32/1 units). The input is the rms of both tones together. IMD2 is the worse of the f1 + f2 and f2 - f1 products over the mean tone.

| Input rms | IMD3 tt | IMD3 ss_cold | IMD3 ff_hot | IMD2 tt | IMD2 ss_cold | IMD2 ff_hot | SNR tt | SNR ss_cold | SNR ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| 40 pA | 0.17% | 0.28% | 0.25% | 0.73% | 1.05% | 0.50% | 40.9 dB | 42.3 dB | 39.7 dB |
| 60 pA | 0.36% | 0.56% | 0.57% | 1.07% | 1.53% | 0.73% | 44.4 dB | 45.8 dB | 43.3 dB |
| 80 pA | 0.57% | 0.85% | 1.00% | 1.39% | 1.97% | 0.93% | 46.9 dB | 48.3 dB | 45.8 dB |
| 100 pA | 0.78% | 1.12% | 1.55% | 1.67% | 2.36% | 1.11% | 48.9 dB | 50.3 dB | 47.8 dB |
| 120 pA | 0.99% | 1.37% | 2.19% | 1.93% | 2.71% | 1.28% | 50.5 dB | 51.8 dB | 49.4 dB |
| 150 pA | 1.29% | 1.68% | 3.29% | 2.27% | 3.18% | 1.50% | 52.4 dB | 53.8 dB | 51.4 dB |

In the first cut IMD3 reached 1% near 55 pA at ss_cold. Full scale is declared at 70 pA (bench/fullscale.inc), 1.2 dB below the 1% level at ff_hot. The sign-off run gives IMD3 of 0.48 to 0.81% there with the extracted integrator.

## Attempts at the snr row

The row needs 50 dB at every corner. The first three attempts were on the cosh cell's p width (section on two-tone linearity). This round's attempts, each judged at tt, ss_cold and ff_hot:

| Attempt | Change | Result |
|---|---|---|
| 4 | integration capacitor 7% larger, centring f0 on the tones | ff_hot loses less tone level, f0 now 11.4 to 13.0 Hz (sign-off run); kept |
| 5 | every translinear unit 32/1 in place of 8/8, full scale raised to 70 pA | 1% IMD3 from 55 pA to 80 pA at the worst corner, SNR from 38.5 to 44.7 dB at ff_hot (sign-off run); kept |
| 6 | integration capacitors returned to vq in place of vss, so that noise on vq moves the states with the lines | noise 0.322 to 0.267 pA at tt, but IMD3 at 40 pA rose from 0.21 to 0.26% as the states' currents moved vq, and the SNR at the 1% IMD3 level stayed at 50.2 to 50.4 dB at tt (scratch two-tone runs of an earlier 32/1 variant); not kept |

A fourfold current in the vq diode, to cut its share of the noise, was tried at tt before the nodeset table existed and did not reach an operating point, so it has no figure. The best figure is 44.7 dB at ff_hot, and the row stays pending. A quieter reference for vq (a filter well below the band, bypassed during precharge and after a RANGE edge) and a larger I0 with C are the next steps; each factor of 1.41 in both buys 1.5 dB for 1.41 times the power and capacitor area.

## Operating points that Newton could not find

With the 32/1 units the filter's operating point failed at 1.95 V and above at ff, 70 C, and at RANGE=1 at tt and ss_cold, although a transient from power-up settled at vq at each of them. Newton from the old nodesets (0.39 V on five nodes) started the bias block's followers far from their solution and diverged, and gmin and source stepping did not recover. Loosening reltol to 1e-3 converged, which the benches do not allow. The fix is a nodeset table, bench/nodeset.inc, made by `make nodesets` from the oppoint bench at ss_cold, tt and ff_hot at both RANGE settings: each node is a quadratic in vdd through the three corners, weighted by range_level, and the K code's switched branches follow their bit's level. Newton then converges at every corner, K code and mismatch sample at reltol 1e-5. The start-up bench zeroes every node of the table with bench/discharged.inc, because a uic transient starts a node from its nodeset. Supply and temperature pairs away from the three corners (0 C at 1.98 V) can still fail, which the corner runs record.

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

The denominator mirrors' upper devices (32/1) are still drawn as four 8 um fingers. They match each other, so the unity-gain frequency agrees with the schematic within 0.4%, but they sit in the other model bin. Two integrators take 0.30 mm², over the architecture's 0.2 mm² area budget, which is a plan figure and not a row. About two thirds of the width beside the device rows under the capacitor array is empty.

## Crossings

`make crossings` ran each block's shortest bench once, outside CI, at the crossings that the ranges allow, on the present design with the extracted integrator. The full table is doc/crossings.md. Every row and goal held, so no block needed a mend:

| Crossing | f0 | Q | Gain | f0 ratio | Q, RANGE=1 | vdd - vbp, RANGE=1 | Worst step overshoot | Integrator unity gain |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 0 C, passives high | 11.40 Hz | 1.97 | -0.10 dB | 9.71 | 1.94 | 0.38 V | 10.7% | 11.55 Hz |
| ff, 1.62 V, 70 C, passives low | 12.90 Hz | 1.94 | -0.44 dB | 10.72 | 1.95 | 0.64 V | 9.6% | 13.42 Hz |
| ss, 1.62 V, 0 C, passives low | 14.34 Hz | 2.00 | +0.05 dB | 9.71 | 1.97 | 0.38 V | 10.3% | 14.53 Hz |
| ff, 1.98 V, 70 C, passives high | 10.30 Hz | 1.90 | -0.57 dB | 10.71 | 1.92 | 1.00 V | 9.9% | 10.72 Hz |

The loopstep and integrator benches hold RANGE at 0. Before the unit change the bias bench's transient stopped at 20 us at ff, 1.62 V, 70 C (timestep too small on the k0 source), and it runs there now.

## Leakage at the 5 Hz setting

At 70 C with iref set for 5 Hz (I0 near 58 pA at 27 C) the ac5 bench finds f0 at 3.7 to 3.9 Hz and the BP gain at -0.9 to -2.1 dB, with Q at 1.81 to 1.95 (sign-off run). The Q row holds, but f0 and gain move more than at 13 Hz. Junction leakage of the 32 um units, with four times the drain perimeter of the 8 um ones, is the likely cause; it has not been separated in a run.

## The model and where its parameters come from

The SystemVerilog model (model/) writes the filter's state equations with the units' law, ln(i/I0) + (i - I0)/ILIM = x/UT for the n half and -x/UT for the p half. The compressor solves 2 S(vin) = iin, the summer solves S(vhp) = GSUM (2 S(vin) - K S(vbp) - KLP S(vlp)), each integrator steps CAP dv/dt = 2 I0 S(xn)/C(v) + ILEAK, and the expanders give GOUT times S of their node. The band-pass integrator reads the summer through a node of capacitance CNODE_BP, which carries the summer node's pole. The cosh cell has its own slopes and p over n weight (UTN_C, UTP_C, C_RATIO).

The model bench takes every parameter from block benches at the corner (bench/model/, with the netlists that signoff gives): the compressor's sweep over 32 I0 each way gives UTN, UTP, ILIM and I0 (fit within 0.12 mV rms at tt) and the expander's GOUT; the bias block gives the RANGE mirror and the K line ratio; the integrator gives its unity-gain frequency read as node voltages (CAP), the current that holds its output at vq (ILEAK) and its gain at states held 35 to 100 mV off vq (the cosh cell's law); and the summer gives K, KLP, GSUM and its node's lag at 100 Hz (CNODE_BP). The parameters of each corner are tabled in the model record, doc/model.md, which `make model` writes.

## Model f0 above the transistors' at ff_hot

The first parameter set took the integrator's unity-gain frequency as the integrator's own bench reads it, through an expander, and the summer's weights as exact. From those block figures f0 would be 13.64 Hz at ff_hot against the transistors' 12.95 Hz, 5.3% (computed by hand from the block benches' figures, no model run). Two things were missing. The summer's node gain, from vin to vhp, is 0.92 to 0.97 and not 1, because the S+ cell's halves reach the node through mirrors, and the expander's own gain entered the current reading. The integrator bench now reads its unity-gain frequency as the ratio of node voltages, and the summer bench gives GSUM. The model bench then gave model_f0 within 0.79 to 1.87% (model bench, three corners). With the summer node's lag and the cosh cell's law added, it is 1.02 to 2.08% (make model run).

## Model Q and RANGE ratio

The model's Q is 1.87 to 1.91 against the transistors' 1.93 to 1.97 (make model run). Part of the gap is the in-loop node capacitance inside the integrators' cells, which the integrator bench does not see as a lag at its unity-gain frequency (under 0.02 degrees), so the model has only the summer node's pole. The RANGE ratio is 9.75 to 10.10 in the model against 9.71 to 10.71 in the transistors; at ff_hot the model follows the mirror's 10.21 and the compression limit, while the transistors' f0 at RANGE=0 is pulled down further by leakage at 70 C. Both are stretch rows, bounded by goals.

## The integrator's gain at held states

The integrator bench holds vout 35, 70 and 100 mV either side of vq and reads the unity-gain frequency through the expander. A cosh cell that follows the sinh cells' law would keep it flat, apart from the n and p slopes' difference. At tt it falls to 0.903 of its value at vq at 100 mV below and rises to 1.027 above; at ff_hot it falls to 0.794 below (model bench). Three parameters of the cosh cell fit it within 0.07% rms at tt, but at ff_hot the drop at 100 mV below vq is steeper than a pair of exponentials follows, and a fit over all six states missed by 3.05% rms, which stopped the model bench there. The law is now fitted within 70 mV of vq, where the full-scale states stay, and misses by 0.70% rms at ff_hot.

## Model IMD3 below the transistors'

The model's IMD3 is 0.04 to 0.10% at m = 0.47, where the transistors give 0.49 to 1.06%, and its IMD2 1.5 to 4.3 times below theirs (make model run against the make corners sweep). A scratch copy of the two-tone bench that also saved the compressed nodes and the bias lines (tt and ff_hot, m = 0.47 at 27 C) shows where the products come from. Read through the fitted unit law, the compressor node carries 0.07 to 0.10% IMD3, so the input is clean, while the summer node carries 0.58 to 0.67% and the band-pass state 0.40 to 0.63%, so the products arise inside the loop. The lines are not still: vbp moves 150 to 200 uV at the tones and 170 to 230 uV at f1 + f2, and vkn 190 to 240 uV at f1 + f2, against about 35 mV of UT. Every unit whose source sits on a line takes that movement into its current, about 0.6%, and the line's component at 2 f1 and f1 + f2 mixes with the tones onto 2 f1 - f2 and 2 f2 - f1. The model holds the lines still, so it has none of this.

Two additions to the model were tried, each with its effect on IMD3 at m = 0.47 and tt. The summer node's pole (CNODE_BP, 0.88 pF) moved it from 0.059 to 0.063% (scratch model run), and ten times that node only to 0.26%. The cosh cell's own law, which follows the integrator's gain at held states, left it at 0.043% while IMD2 stayed near 0.35% (make model run). Neither is the mechanism. Modelling the lines needs each line's impedance from the bias bench and each node's share of each line's current, which the model does not have yet. For the design, the same reading says that stiffer lines, not the cells' laws, are the way to a higher full scale and so to the snr row.

## Release run

`signoff run signoff/rutin.toml --release` was run once, after the sign-off run that the datasheet quotes. Its last line reads "SIGNOFF FAIL rutin (not signed off): 3 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt". The lock, goals (25 of 25) and faults (2 of 2) checks passed, and the spec check passed 16 of its 17 items. The one that failed is snr, at 44.7 dB at ff_hot against 50 dB, because a release allows no pending row and the snr row is not marked out of reach in the lock. Every figure of that run equals the sign-off run's, so the datasheet stands as generated.

