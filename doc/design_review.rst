Design review findings
======================

The review of the plan reported the ten faults below, each shown with a failing case, a second reading added five more, and a review of the first cut added five (16 to 20). Lines 21 and 22 are the set-up on a fresh machine and the crossings, and lines 23 to 28 the cases met in building the model and the datasheet. This table records how the design answers each one and which test or run covers it. A finding stays open until that test or run passes.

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
     - closed: function_typ and function met at every corner (sign-off run, schematic)
   * - 2
     - Both integration capacitors start at 0 V and slew toward vq at about I0, which takes longer than the 500 ms start-up row.
     - high
     - The bias block holds pre high after power-up. Each integrator then settles its output to vq through a local diode pair ten times the unit size, enabled only while pre is high.
     - row startup, supply ramp from 0 V with every capacitor discharged
     - closed: startup 190 to 224 ms at the corners (sign-off run, extracted integrator)
   * - 3
     - An unweighted BP output has a gain of 1/K (+6 dB) at f0.
     - high
     - BP and the BP term of AP are expanders biased from the K lines (vkn, vkp), eight expanders in all.
     - rows gain and gain_mismatch, the BP and AP checks of function
     - closed: gain -0.44 to -0.09 dB at the corners and -0.72 to +0.33 dB over 20 mismatch samples (sign-off run, extracted integrator)
   * - 4
     - The noise budget counted only the BP expander and fell short of 50 dB.
     - high
     - I0 = 150 pA and C near 100 pF per integrator, with full scale taken from a two-tone sweep. The noise of each block is read from .noise contributions, and the dynamic-range budget is in the design notes.
     - row snr at every corner
     - open: snr is 44.7 to 47.2 dB at the 70 pA full scale (sign-off run, extracted integrator), on the pending list after three recorded attempts this round
   * - 5
     - A model that keeps the nominal C misses the transistors' f0 by 10 to 12% at the capacitor corners.
     - medium
     - The model takes each integrator's unity-gain frequency (read as node voltages), the summer's K, low-pass weight and node gain, and the units' law from block benches at the same corner.
     - row model_f0
     - closed: 1.02 to 2.08% at the three corners (make model run)
   * - 6
     - alter of the RANGE source is lost at reset, and .meas cards print f0_hz after every analysis.
     - medium
     - The ac bench uses alterparam on the range level before reset, and measures in its control block under names of their own, so f0_hz is printed once.
     - rows range_ratio and range_ratio_mismatch
     - closed: range_ratio 9.71 to 10.71 at the corners, 9.54 to 9.97 over mismatch (sign-off run)
   * - 7
     - .noise needs a voltage output, and an output held by a source has no noise voltage.
     - medium
     - The two-tone bench reads the BP current through a noiseless 1 MOhm sense resistor and divides by its value.
     - row snr, and the noise test of the measurement scripts
     - closed: the noise is read through the sense resistor, 0.33 pA at tt
   * - 8
     - Parasitic poles on the in-loop nodes raise Q, and their effect adds around the loop.
     - medium
     - The sum of C_node/C over the in-loop nodes is budgeted at 0.037 and listed in the design notes.
     - rows q and q_mismatch
     - closed: the in-loop sum is 0.030 on the schematic and 0.033 with the extracted wiring, inside the budget; q is 1.93 to 1.97 at the corners (sign-off run)
   * - 9
     - A failed operating point falls back to a short transient and leaves the integrators near 0 V with no error.
     - medium
     - Every bench turns the fallback off (optran 1 1 1 0 0 0) and prints each integrator's offset from vq, which a goal bounds.
     - goals on the offset_bp and offset_lp rows
     - closed: offsets 0.92 mV at most at the corners (sign-off run)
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
     - closed: startup met at every corner, pre falls at 27 to 38 ms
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
     - open: C is 7% larger, which centres f0 (11.4 to 13.0 Hz) on the tones, but ff_hot is still the worst corner at 44.7 dB
   * - 14
     - Only K code 2 is simulated, so swapped or missing k0 and k2 branches pass.
     - medium
     - The ac bench also measures Q at code 1 (Q = 3) and code 4 (Q = 1.2), each bounded by a goal.
     - goals on the q_code1 and q_code4 rows
     - closed: Q 2.91 to 3.00 at code 1 and 1.15 to 1.17 at code 4 at the corners (sign-off run)
   * - 15
     - The LP step cannot show ringing in the compressor or summer loops.
     - medium
     - A block bench steps the compressor input with 0.05 pF and 10 pF of source capacitance and watches the compressor and summer nodes, counted from vq, with a 10 us maximum step. Goals bound each overshoot at 15%. A 1 pF input capacitor on the compressor node keeps it clear of the bias followers' loops.
     - goals on the four overshoot rows of the loopstep bench
     - closed: overshoot 10.7% at most at the corners, with 2.4 pF on the compressor node
   * - 16
     - The integrator's gain depends on the sign of its state: S'/C falls from 1.05 to 0.82 of its quiescent value over 60 mV either side of vq, because the pfet's subthreshold slope at W/L = 1 moves from 40 to 52 mV between 150 pA and 1.5 nA. Second-order products exceed IMD3.
     - high
     - Every translinear unit is 32/1, where the pfet's slope stays near 33 to 36 mV up to 1.5 nA, and the cosh cell's p half is a plain unit. Full scale rose from 40 to 70 pA.
     - static S'/C check at three corners and both RANGE settings, two-tone sweep with IMD2 and IMD3 (design notes), rows imd3, imd2 and snr
     - closed for linearity: the static ratio stays within 1.2% over the full-scale swing at RANGE=0, and 1% IMD3 moved from 55 to 80 pA at the worst corner; snr stays open
   * - 17
     - vq carries a third of the output noise power, because the lines follow vq while the states sit on capacitors to vss.
     - high
     - Not fixed. Returning the capacitors to vq cut the noise by 1.6 dB but raised IMD3 as much, so the SNR at the 1% level did not move. A filtered vq, bypassed during precharge and after a RANGE edge, is the next step.
     - .noise by block at three corners (design notes), row snr
     - open: the iref diode and the vq diode still give 27% of the output noise power at tt
   * - 18
     - BP gain over mismatch: +0.54 dB systematic and 0.27 dB sigma from the 16 unit devices outside the loop; chp at 1.41 pF is the largest in-loop node.
     - medium
     - The compressor and the S+ cell use two units a half, the K pair is 5% wide to return the damping that the in-loop capacitance takes. Notch and AP from the summer's identities were tried and left the notch 19.2 dB down at ff_hot, so they were not kept.
     - row gain_mismatch, node-capacitance table in the design notes
     - closed: -0.72 to +0.33 dB over 20 samples (sign-off run); chp is 1.02 pF
   * - 19
     - At ff_hot f0 sits at 14.9 Hz and the 11 and 12 Hz tones lose 3.3 dB, which with the higher noise makes the whole spread of snr across corners.
     - medium
     - C is 7% larger (ten MIM units of 70.4 um).
     - rows snr and f0
     - partly closed: f0 is 11.4 to 13.0 Hz and 11.0 to 15.1 Hz over mismatch (sign-off run); ff_hot is still the worst snr corner
   * - 20
     - RANGE=1 was judged on its f0 ratio alone.
     - medium
     - The ac bench prints Q and gain at RANGE=1, bounded by goals, and a RANGE=1 two-tone bench runs tones and full scale scaled with f0 and I0.
     - goals on q_range1 and gain_range1, stretch rows imd3_range1 and snr_range1
     - closed for Q and gain: 1.94 to 1.95 and -0.03 to +0.02 dB; the two-tone rows miss, IMD3 1.04% at ss_cold and SNR 43.3 to 45.5 dB, and are printed as unmet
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
     - closed: every row holds at the four crossings (crossing run)
   * - 23
     - With the integrator's unity-gain frequency read through an expander and the summer taken as exact, the model's f0 comes out 5.3% above the transistors' at ff_hot.
     - medium
     - The integrator bench reads its unity-gain frequency as node voltages, and the summer bench gives its node gain (0.92 to 0.97) as GSUM.
     - row model_f0
     - closed: 1.02 to 2.08% (make model run)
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
     - closed: 0.70% rms at ff_hot (make model run)
   * - 26
     - The model's IMD3 is 5 to 18 times below the transistors' at every level, because the bias lines move by 0.6% of UT with the signal and the model holds them still.
     - medium
     - Recorded as a miss in the model record and the design notes; the lines' impedance and each node's share of their current are the model's next parameters.
     - make model, its IMD3 table
     - open
   * - 27
     - The start-up bench held the output pins at vdd/2 from t = 0 while the supply ramped from 0 V, so each expander drove 0.57 mA into the unpowered supply for a few microseconds.
     - low
     - The next stages ramp with the supply.
     - row startup
     - closed: 190 to 224 ms, unchanged (sign-off run)
   * - 28
     - A datasheet figure copied by hand can drift from the sign-off run.
     - low
     - make datasheet builds doc/datasheet.md from the sign-off run's table, the corner and model records and fresh curve runs, and fails on a missing record or curve.
     - make datasheet
     - closed: built from the final sign-off run

