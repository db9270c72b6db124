Design review findings
======================

The review of the plan reported the ten faults below, each shown with a failing case, and a second reading added five more. This table records how the design answers each one and which test or run covers it. A finding stays open until that test or run passes.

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
     - closed: startup 246 to 261 ms at the corners (sign-off run, schematic)
   * - 3
     - An unweighted BP output has a gain of 1/K (+6 dB) at f0.
     - high
     - BP and the BP term of AP are expanders biased from the K lines (vkn, vkp), eight expanders in all.
     - rows gain and gain_mismatch, the BP and AP checks of function
     - partly closed: gain +0.42 to +0.62 dB at the corners; gain_mismatch misses with 1 of 20 samples at +1.05 dB
   * - 4
     - The noise budget counted only the BP expander and fell short of 50 dB.
     - high
     - I0 = 150 pA and C near 95 pF per integrator, with full scale taken from a two-tone sweep. The noise of each block is read from .noise contributions.
     - row snr at every corner
     - open: snr is 38.5 to 43.7 dB at the 40 pA full scale (sign-off run, schematic)
   * - 5
     - A model that keeps the nominal C misses the transistors' f0 by 10 to 12% at the capacitor corners.
     - medium
     - The model is to take each integrator's unity-gain frequency and the summer's effective K from block benches at the same corner.
     - row model_f0
     - open, the model is not built yet
   * - 6
     - alter of the RANGE source is lost at reset, and .meas cards print f0_hz after every analysis.
     - medium
     - The ac bench uses alterparam on the range level before reset, and measures in its control block under names of their own, so f0_hz is printed once.
     - rows range_ratio and range_ratio_mismatch
     - closed: range_ratio 9.54 to 9.74 at the corners, 9.27 at worst over mismatch
   * - 7
     - .noise needs a voltage output, and an output held by a source has no noise voltage.
     - medium
     - The two-tone bench reads the BP current through a noiseless 1 MOhm sense resistor and divides by its value.
     - row snr, and the noise test of the measurement scripts
     - closed: the noise is read through the sense resistor, 0.30 pA at tt
   * - 8
     - Parasitic poles on the in-loop nodes raise Q, and their effect adds around the loop.
     - medium
     - The sum of C_node/C over the in-loop nodes is budgeted at 0.037 and listed in the design notes.
     - rows q and q_mismatch
     - open: the node capacitances are listed in the design notes and sum to about 0.044, over the budget; q is 2.06 to 2.07 and inside its row
   * - 9
     - A failed operating point falls back to a short transient and leaves the integrators near 0 V with no error.
     - medium
     - Every bench turns the fallback off (optran 1 1 1 0 0 0) and prints each integrator's offset from vq, which a goal bounds.
     - goals on the offset_bp and offset_lp rows
     - closed: offsets 0.57 mV at most at the corners (sign-off run)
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
     - closed: startup met at every corner, pre falls at 27 to 39 ms
   * - 12
     - A start-up bench that settles against the record's own end passes a filter stuck in the hang-up state.
     - high
     - The start-up bench settles against the quiescent output currents of a separate operating point at the same corner, and fails when either integrator ends more than 20 mV from vq.
     - row startup
     - closed: the start-up bench compares with a separate operating point
   * - 13
     - The SNR budget ignores the band-pass loss of the tones at ff_hot, where f0 moves up.
     - medium
     - Full scale is an input level (150 pA rms for the two tones together), and snr_db uses the measured output tones.
     - row snr at ff_hot
     - open: snr at ff_hot is 38.5 dB, the worst corner
   * - 14
     - Only K code 2 is simulated, so swapped or missing k0 and k2 branches pass.
     - medium
     - The ac bench also measures Q at code 1 (Q = 3) and code 4 (Q = 1.2), each bounded by a goal.
     - goals on the q_code1 and q_code4 rows
     - closed: Q 3.13 to 3.20 at code 1 and 1.23 to 1.24 at code 4 at the corners
   * - 15
     - The LP step cannot show ringing in the compressor or summer loops.
     - medium
     - A block bench steps the compressor input with 0.05 pF and 10 pF of source capacitance and watches the compressor and summer nodes, counted from vq, with a 10 us maximum step. Goals bound each overshoot at 15%. A 1 pF input capacitor on the compressor node keeps it clear of the bias followers' loops.
     - goals on the four overshoot rows of the loopstep bench
     - closed: overshoot 10.9% at most at the corners, after an input pole was added
