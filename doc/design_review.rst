Design review findings
======================

The review of the plan reported the ten faults below, each shown with a failing case, a second reading added five more, and a review of the first cut added five (16 to 20). Lines 21 and 22 are the set-up on a fresh machine and the crossings, lines 23 to 28 the cases met in building the model and the datasheet, lines 29 to 34 a review of the bias lines, the loop's distortion and the mismatch spread, line 35 the repairs of that review, and lines 36 to 44 the reviews of large signals and of the plan for the four-channel bank (line 42, the trim range, belongs to the bank and is not listed), and line 45 is a fault found in the built divider. This table records how the design answers each one and which test or run covers it. A finding stays open until that test or run passes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 16 8

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - 1
     - A function bench that plays a fixed 13 Hz tone fails a healthy filter at ss_cold, where f0 is near 11.7 Hz: the notch is only 7 dB below BP and AP is 47 degrees off.
     - high
     - The function bench runs its own ac analysis first, drives the transient at the f0 it measured and judges LP and HP against the Q it measured.
     - rows function_typ and function
     - closed: function_typ and function met at every corner (sign-off run, extracted integrator)
   * - 2
     - Both integration capacitors start at 0 V and slew toward vq at about I0, which takes longer than the 500 ms start-up row.
     - high
     - The bias block holds pre high after power-up. Each integrator then settles its output to vq through a local diode pair ten times the unit size, enabled only while pre is high.
     - row startup, supply ramp from 0 V with every capacitor discharged
     - closed: startup 188 to 248 ms at the corners (sign-off run, extracted integrator)
   * - 3
     - An unweighted BP output has a gain of 1/K (+6 dB) at f0.
     - high
     - BP and the BP term of AP are expanders biased from the K lines (vkn, vkp), eight expanders in all.
     - rows gain and gain_mismatch, the BP and AP checks of function
     - closed: gain -0.13 to -0.06 dB at the corners and -0.59 to +0.58 dB over 20 mismatch samples (sign-off run, extracted integrator)
   * - 4
     - The noise budget counted only the BP expander and fell short of 50 dB.
     - high
     - I0 = 150 pA and C near 100 pF per integrator, with full scale taken from a two-tone sweep. The noise of each block is read from .noise contributions, and the dynamic-range budget is in the design notes.
     - row snr at every corner
     - closed: snr 51.9 to 56.7 dB at the 150 pA full scale (sign-off run, extracted integrator), after the lines were rebuilt and the n units went to 16/4 (cases 29 to 31)
   * - 5
     - A model that keeps the nominal C misses the transistors' f0 by 10 to 12% at the capacitor corners.
     - medium
     - The model takes each integrator's unity-gain frequency (read as node voltages), the summer's K, low-pass weight and node gain, and the units' law from block benches at the same corner.
     - row model_f0
     - closed: 0.30% at the three corners (make model run)
   * - 6
     - alter of the RANGE source is lost at reset, and .meas cards print f0_hz after every analysis.
     - medium
     - The ac bench uses alterparam on the range level before reset, and measures in its control block under names of their own, so f0_hz is printed once.
     - rows range_ratio and range_ratio_mismatch
     - closed: range_ratio 9.58 to 9.81 at the corners, 9.56 to 9.80 over mismatch (sign-off run)
   * - 7
     - .noise needs a voltage output, and an output held by a source has no noise voltage.
     - medium
     - The two-tone bench reads the BP current through a noiseless 1 MOhm sense resistor and divides by its value.
     - row snr, and the noise test of the measurement scripts
     - closed: the noise is read through the sense resistor, 0.24 pA at tt
   * - 8
     - Parasitic poles on the in-loop nodes raise Q, and their effect adds around the loop.
     - medium
     - The sum of C_node/C over the in-loop nodes is budgeted at 0.037 and listed in the design notes.
     - rows q and q_mismatch
     - partly closed: the sum was 0.033 with the extracted wiring in the previous landing; the 16/4 n units add gate capacitance, which the K pair, now 8% wide, returns: Q is 1.98 to 2.04 at the corners (sign-off run). The sum has not been read again from node capacitances
   * - 9
     - A failed operating point falls back to a short transient and leaves the integrators near 0 V with no error.
     - medium
     - Every bench turns the fallback off (optran 1 1 1 0 0 0) and prints each integrator's offset from vq, which a goal bounds.
     - goals on the offset_bp and offset_lp rows
     - closed: offsets 0.04 mV at most at the corners (sign-off run)
   * - 10
     - The default reltol gives errors larger than the IMD3 products.
     - medium
     - Benches run at reltol = 1e-5 with abstol = 1e-16, gmin = 1e-15 and a 0.5 ms maximum step. A halving run of twotone and step is recorded in the design notes.
     - recorded halving run
     - closed: halving run recorded in the design notes
   * - 11
     - Precharge ties 220 pF to a vq that cannot charge it and releases too early.
     - high
     - Each integrator charges its own capacitor from a local diode pair of ten units that settles to vq in about 1 ms. pre falls only after a timer of tens of milliseconds that starts once the bias lines are up.
     - row startup
     - closed for start-up: startup met at every corner; pre falls at 5.7 to 60.3 ms, below its 15 ms bound at ff_hot, pending (sign-off run)
   * - 12
     - A start-up bench that settles against the record's own end passes a filter stuck in the hang-up state.
     - high
     - The start-up bench settles against the quiescent output currents of a separate operating point at the same corner, and fails when either integrator ends more than 20 mV from vq.
     - row startup
     - closed: the start-up bench compares with a separate operating point
   * - 13
     - The SNR budget ignores the band-pass loss of the tones at ff_hot, where f0 moves up.
     - medium
     - Full scale is an input level (70 pA rms for the two tones together), and snr_db uses the measured output tones.
     - row snr at ff_hot
     - closed: f0 is 11.8 to 14.8 Hz at the corners and the snr row holds at every corner; ff_hot is the lowest at 51.9 dB (sign-off run)
   * - 14
     - Only K code 2 is simulated, so swapped or missing k0 and k2 branches pass.
     - medium
     - The ac bench also measures Q at code 1 (Q = 3) and code 4 (Q = 1.2), each bounded by a goal.
     - goals on the q_code1 and q_code4 rows
     - closed: Q 3.08 to 3.28 at code 1 and 1.15 to 1.17 at code 4 at the corners (sign-off run)
   * - 15
     - The LP step cannot show ringing in the compressor or summer loops.
     - medium
     - A block bench steps the compressor input with 0.05 pF and 10 pF of source capacitance and watches the compressor and summer nodes, counted from vq, with a 10 us maximum step. Goals bound each overshoot at 15%. A 1 pF input capacitor on the compressor node keeps it clear of the bias followers' loops.
     - goals on the four overshoot rows of the loopstep bench
     - closed: overshoot 4.1% at most at the corners, with 2.4 pF on the compressor node
   * - 16
     - The integrator's gain depends on the sign of its state: S'/C falls from 1.05 to 0.82 of its quiescent value over 60 mV either side of vq, because the pfet's subthreshold slope at W/L = 1 moves from 40 to 52 mV between 150 pA and 1.5 nA. Second-order products exceed IMD3.
     - high
     - Every translinear unit is 32/1, where the pfet's slope stays near 33 to 36 mV up to 1.5 nA, and the cosh cell's p half is a plain unit. Full scale rose from 40 to 70 pA.
     - static S'/C check at three corners and both RANGE settings, two-tone sweep with IMD2 and IMD3 (design notes), rows imd3, imd2 and snr
     - closed: the static ratio stays within 1.2% over the full-scale swing at RANGE=0 (previous landing), and IMD3 at the 150 pA full scale is 0.68% at most (sign-off run)
   * - 17
     - vq carries a third of the output noise power, because the lines follow vq while the states sit on capacitors to vss.
     - high
     - Not fixed. Returning the capacitors to vq cut the noise by 1.6 dB but raised IMD3 as much, so the SNR at the 1% level did not move. A filtered vq, bypassed during precharge and after a RANGE edge, is the next step.
     - .noise by block at three corners (design notes), row snr
     - closed: the bias block gives 5.5 to 5.9% of the output noise power (sign-off run); see case 30, which corrects this case's fix
   * - 18
     - BP gain over mismatch: +0.54 dB systematic and 0.27 dB sigma from the 16 unit devices outside the loop; chp at 1.41 pF is the largest in-loop node.
     - medium
     - The compressor and the S+ cell use two units a half, the K pair is 5% wide to return the damping that the in-loop capacitance takes. Notch and AP from the summer's identities were tried and left the notch 19.2 dB down at ff_hot, so they were not kept.
     - row gain_mismatch, node-capacitance table in the design notes
     - closed: -0.59 to +0.58 dB over 20 samples (sign-off run)
   * - 19
     - At ff_hot f0 sits at 14.9 Hz and the 11 and 12 Hz tones lose 3.3 dB, which with the higher noise makes the whole spread of snr across corners.
     - medium
     - C is 7% larger (ten MIM units of 70.4 um).
     - rows snr and f0
     - closed: f0 is 11.8 to 14.8 Hz at the corners and 12.5 to 14.1 Hz over mismatch (sign-off run); snr holds at ff_hot
   * - 20
     - RANGE=1 was judged on its f0 ratio alone.
     - medium
     - The ac bench prints Q and gain at RANGE=1, bounded by goals, and a RANGE=1 two-tone bench runs tones and full scale scaled with f0 and I0.
     - goals on q_range1 and gain_range1, stretch rows imd3_range1 and snr_range1
     - closed for Q and gain: 1.96 to 2.02 and -0.05 to +0.13 dB; SNR at RANGE=1 is 52.7 to 57.1 dB, and IMD3 at RANGE=1 1.41% at ss_cold misses and is pending (sign-off run)
   * - 21
     - On a fresh machine make typ stopped in the two-tone post (no scipy) and make test had no pytest.
     - medium
     - make typ and make test build the project's Python environment from requirements.txt when it is missing, and .ci/run uses the same targets.
     - .ci/run on a clean clone with an empty HOME
     - closed: .ci/run green on a clean clone
   * - 22
     - The corners were judged at three points only, with passives following their transistors.
     - medium
     - make crossings runs each block's shortest bench at slow and cold, fast and hot at 1.62 V, and passives against transistors.
     - make crossings, its table in the design notes
     - open: at ss, 1.62 V, 0 C with the passives low the vbn and vkn followers rebound by 91 and 83% (crossing run); pending
   * - 23
     - With the integrator's unity-gain frequency read through an expander and the summer taken as exact, the model's f0 comes out 5.3% above the transistors' at ff_hot.
     - medium
     - The integrator bench reads its unity-gain frequency as node voltages, and the summer bench gives its node gain (0.92 to 0.97) as GSUM.
     - row model_f0
     - closed: 0.30% (make model run)
   * - 24
     - A slip in a block that the model reads, the summer's K pair drawn at twice its width, must move a model figure and be caught.
     - medium
     - A planted fault doubles the K pair's width. The model's Q, taken from the summer bench, falls below the goal on model_q.
     - fault k_pair_double_width, goal on model_q
     - closed: caught (sign-off run)
   * - 25
     - At ff_hot the integrator's gain 100 mV below vq falls faster than any law of two exponentials, so a cosh law fitted over all held states misses by 3% and stops the model bench.
     - low
     - The cosh law is fitted within 70 mV of vq, where the full-scale states stay.
     - model bench at ff_hot
     - closed: 0.70% rms at ff_hot in the previous landing; the model bench fits it again at every make model run
   * - 26
     - The model's IMD3 is 5 to 18 times below the transistors' at every level, because the bias lines move by 0.6% of UT with the signal and the model holds them still.
     - medium
     - Recorded as a miss in the model record and the design notes; the lines' impedance and each node's share of their current are the model's next parameters.
     - make model, its IMD3 table
     - partly closed: with still lines the model's IMD3 agrees within 25% at ff_hot, and is 0.24 to 0.43 times the transistors' at tt and ss_cold at m = 1.4, from the units' drain conductance (make model run)
   * - 27
     - The start-up bench held the output pins at vdd/2 from t = 0 while the supply ramped from 0 V, so each expander drove 0.57 mA into the unpowered supply for a few microseconds.
     - low
     - The next stages ramp with the supply.
     - row startup
     - closed: 188 to 248 ms (sign-off run)
   * - 28
     - A datasheet figure copied by hand can drift from the sign-off run.
     - low
     - make datasheet builds doc/datasheet.md from the sign-off run's table, the corner and model records and fresh curve runs, and fails on a missing record or curve.
     - make datasheet
     - closed: built from the final sign-off run

   * - 29
     - Line DC error under load. Loaded, vbn, vbp, vkn and vkp sat 0.8 to 3.7 mV from an unloaded bias block's levels at tt and ff_hot, because each follower's replica drain moved with its load, so the cells carried less than I0. f0 was 12.95 Hz at ff_hot against 14.39 Hz with unloaded levels, and at the 5 Hz setting at ff, 70 C 3.84 Hz against 4.99 Hz, a tuning law of 0.296 against 5/13.
     - high
     - Four replica units a follower on a filtered vq, their drains held near vq by a cascode from vcn at every load, and an nfet source follower between the cascode and the follower's sink. f0 stays centred with the existing 7% of extra C. The remaining tuning error at 70 C was junction leakage, met by a leakage replica on pm (design notes, "Leakage at the 5 Hz setting").
     - lines bench rows vbn_error to vkp_error_range1 and line_error_5hz; ac5 rows tuning_law, f0_5hz and gain_5hz
     - closed for the lines: 0.03 mV at most at every corner, both RANGE settings and the 5 Hz setting at 70 C; tuning law -0.55 to +0.90% at 70 C (sign-off run). f0 at the 5 Hz setting at ff_hot, 70 C is 5.64 Hz, above its 5.5 Hz goal, and is pending (design notes)
   * - 30
     - Line noise. The lines gave about 45% of the output noise power, and vq's noise reached the output through the replicas, so case 17's filter on vq for its consumers would buy nothing.
     - high
     - vq filtered where the replicas see it: an nfet pseudo-resistor into 10 pF, a corner near 0.4 Hz, bypassed by a one-shot after power-up and every mode edge. Four-unit replicas quarter the followers' own noise.
     - row bias_noise, the bias block's share of the .noise output power, with the resistors' and devices' parts checked to add up to the total
     - closed: 5.6 to 5.8% at the corners against 10% (twotone bench, extracted integrator)
   * - 31
     - The loop's own distortion capped full scale. With the lines held in AC IMD3 at 150 pA at ff_hot was still 2.62%, against 0.28% in the model.
     - high
     - Each block's ideal law was put in its place in test decks (design notes, "The loop's own distortion"). The multiplier/divider was the largest term, and its cause the n units' drain conductance at about 120 mV of vds. Every n unit is now 16/4. Full scale was taken again from a sweep of 0.1 to 1.4 I0 at three corners and declared at 150 pA, where IMD3 at ss_cold, the worst corner, is 0.71%.
     - rows imd3 and snr; the level sweep of make corners
     - closed: snr 51.9 to 56.7 dB and IMD3 0.23 to 0.68% at the 150 pA full scale (sign-off run, extracted integrator). The dynamic range at tt is 54.9 dB against the 56 dB stretch row, and IMD3 at RANGE=1 1.41% at ss_cold, both pending
   * - 32
     - A filtered reference leaks a DC error: its bypass switch's drain leakage through a filter resistance of tens of gigaohms moves the lines at 70 C.
     - high
     - Every junction on vqf (pseudo-resistor, bypass switch) sits in an isolated p-well tied to vq and sees no voltage.
     - rows reference_error and reference_error_range1 at 70 C, 1.62 and 1.98 V
     - closed: vqf within 0.02 uV of vq at every corner, 70 C, both supplies and both RANGE settings (lines bench)
   * - 33
     - Mode edges with a filtered reference: a K or RANGE edge moves the lines, which a 0.5 Hz filter would follow for seconds, and nothing marks an edge.
     - medium
     - A retriggerable one-shot on range and k2 to k0 bypasses the reference filter for tens of milliseconds after each edge and leaves the integrators' precharge alone.
     - modeedge bench and row mode_edge, K from code 2 to 5 to 0 to 2 and RANGE from 0 to 1 to 0
     - open: every output settles within 2% of I0 in 502 ms at most at tt and ff_hot, but at ss_cold the RANGE 0 to 1 edge sets the loop into a growing oscillation while the integrators hold the old vq; pending
   * - 34
     - Mismatch spread above budget: sigma(f0)/f0 6.8%, sigma(Q)/Q 6.3% and sigma(gain) 0.23 dB over the 20 samples.
     - medium
     - Sensitivity to each device's threshold, scaled by the kit's sigma, located the spread (design notes, "Mismatch spread"). The reference diode and its range copies went to 16/16. Two thirds of the f0 variance is in the loop's units, whose fivefold area would take the in-loop sum from 0.037 to about 0.16 of C; that was not taken.
     - rows f0_sigma, q_sigma, gain_sigma and range_ratio_sigma with statistic over the 20 samples
     - open: 3.7%, 5.2% and 0.30 dB against 2%, 3% and 0.2 dB, pending; the ratio's 0.77% meets 2%
   * - 35
     - The README and datasheet called UT the thermal voltage in f0 = I0/(pi C UT); .ci/run made a venv without installing python3-venv; the design notes blamed leakage for the 5 Hz figures.
     - low
     - UT = n kT/q is stated where f0 is given, .ci/run installs python3-venv, and the notes' section on the 5 Hz setting gives the measured causes.
     - .ci/run on a clean clone; make datasheet
     - closed
   * - 36
     - A 100-times overload (a 15 nA step held 150 ms) leaves the loop oscillating for over a second at tt and with 0.97 uA of supply at ss_cold; with the lines held by 1 kF it is at rest about 400 ms after release. The class-A followers cannot carry the class-AB cells' peak currents.
     - high
     - Class-AB line drivers, whose lines move by a few mV at the cells' peak currents. A first cut was merged and taken out again, as its start-up stopped with its flag high (design notes, "Class-AB drivers not yet landed"); the class-A followers stay in this landing.
     - overload bench, rows overload (binding), overload_supply, overload_10x, overload_burst, overload_code0, overload_code7 and overload_range1
     - open: no recovery within the bench's 600 ms window at tt and ss_cold (overload bench, signoff sim, extracted integrator), pending; the held-line comparison gives 405 ms (design notes)
   * - 37
     - A RANGE edge with a 1 ms ramp does not fire the edge-kicked one-shot, so vqf stays up to 98 mV from vq for a second and f0 reaches 15 times its setting.
     - high
     - A level-sensitive change detector (each pin against a delayed copy of itself, ratioed gates on copies of the reference current, no static current at rest) was built and met the edge-rate row, 181 ms at tt and 174 ms at ss_cold. With it the filter's operating point was not found at ff_hot at K code 1, at ss_cold at 70 C and in 3 of 20 mismatch samples, so it was taken out again (design notes, "Change detector and restore taken out").
     - edge-rate bench and row edge_rate, RANGE 0 to 1 to 0 with 1 ms ramps, and its stretch rows at 1 us, 100 us and 10 ms, at code 0 and on k0
     - open: 799 ms at tt with the edge-kicked one-shot (edgerate bench, signoff sim, extracted integrator), pending
   * - 38
     - The followers have little margin: vbn and vkn rebound by 91 and 83% at ss, 1.62 V, 0 C with the passives low, vbn rings at 16 kHz during start-up at code 7, RANGE=1, and code 7 at RANGE=0 stops as pre falls. Their compensation is a MIM capacitor that shrinks with the passives.
     - medium
     - A phase-margin bench by the ratio of each line's impedance with the driver's loop held and closed, at K codes 0, 2 and 7, both RANGE settings and loads of 1, 10 and 100 times idle. It comes with the class-AB drivers; on the class-A followers at tt it gave 67 degrees at worst (design notes).
     - phase-margin rows at every corner and crossing
     - open: the bench and its rows are not built into this landing, pending
   * - 39
     - A RANGE edge moves vq by 76 to 95 mV while the integrators' states stay, so the loop restarts three decades of sinh from rest, and at ss_cold it oscillated.
     - high
     - A fast restore: the change detector's rng output joined en in a restart gate that held the precharge timer at vdd, so the integrators were precharged to the new vq. It met mode_edge at every corner (448, 498 and 475 ms at tt, ss_cold and ff_hot) and left with the detector of case 37.
     - rows mode_edge and edge_rate at every corner
     - open: mode_edge at ss_cold still stops on the supply guard with the edge-kicked one-shot, pending
   * - 40
     - A channel that is off drifts: vq decays, pm floats to vdd, vqf and the states move on their junctions, and pre stays latched low, so enabling it restarts nothing.
     - high
     - An en pin on rutin_filter. With en low the reference is opened, pm is pulled to vdd, the drivers' gates are clamped so that no line carries current, and pre and byp are held high with the timer at vdd; en high replays power-up, with the timer discharged from a copy of the mirror's own I0. Trim writes belong to the bank and are not built.
     - enable bench: en low with vqf and both states preset 0.2 V from vq, then en high, at every corner; rows enable_settle, power_off and power_off_corners
     - closed for en: every output within 2% of I0 of rest 296, 345 and 263 ms after en rises at tt, ss_cold and ff_hot against 500 ms (enable bench, signoff sim, extracted integrator)
   * - 41
     - Recovery by ring-down is too slow: 455 to 505 ms at ss_cold from a 100-times step or burst, 1.5 s at code 0, and 1.06 s at code 0 from the states a RANGE edge leaves.
     - high
     - One restart path fired by en, by a RANGE edge and by an overload flag from copies of the drivers' output devices. The en path is built. The RANGE path was built and taken out (case 37), and the flag is not built: three attempts on the class-A followers failed (design notes, "Overload flag on the class-A followers").
     - overload and edge-rate benches at K codes 0, 2 and 7
     - open, pending
   * - 43
     - The drivers' stability is judged only at rest, while a class-AB output's gm follows its line current.
     - medium
     - The crossover set by a fixed-bias stage and the boost on the output device alone, judged by phase margin under DC loads of 1, 10 and 100 times idle.
     - phase-margin rows under load; overload rows at codes 0 and 7
     - open: comes with the class-AB drivers, pending
   * - 44
     - Four channels do not fit the bank's power aim unless each stays near 29 nW, and a disabled channel's junctions leak up to about 0.8 nA at ff, 70 C.
     - medium
     - With en low the supply power is a row at tt and printed at every corner; no header cuts the supply, so the ff_hot figure is junction and subthreshold leakage.
     - rows power and power_off at tt, power_off_corners at every corner
     - closed for the disabled channel: 0.19 nW with en low at tt against 0.3 nW, 0.049 nW at ss_cold and 4.13 nW at ff_hot (enable bench, signoff sim); the class-AB drivers' share of the 29 nW aim is not yet known
   * - 45
     - The divider's followers lose damping as i2 grows, to a right-half-plane pair at 600 I0; the tt start-up run stalls.
     - medium
     - Three dampings met it but stopped RANGE edges settling at tt, so were left out.
     - muldiv bench
     - open, pending
