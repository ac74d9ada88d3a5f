Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below has a failing case, its severity, the fix carried into the design, and the test or run that covers it. A second set of cases (S1 to S5) was found later by reading the plan and the specification, and a third (R1 to R5) by reading the revised plan after the first lane. Status says what exists in this tree now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 17 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The 4-bit trim cannot cover the CTLE and slicer offset together (14 to 18 mV sigma). At a 5 mV LSB, 3 to 12% of lanes reach cal_timeout.
     - high
     - Trim LSB 8.7 to 16 mV so +7 LSB is 3.5 sigma. Calibration keeps the first code that decides ones with a half-LSB step held on, which leaves at most half an LSB. CTLE output offset at most 12 mV sigma with tails that do not dominate it.
     - The blocks bench prints the LSB and the worst residual over 20 mismatch samples at every corner. The logic bench case trim_range_ends puts offsets half an LSB inside each end of the range and must calibrate to codes -8 and +7. The model run of 1,000 mismatch draws that prints the share reaching cal_timeout is not built.
     - partly done
   * - 2
     - Binary PI codes glitch at quadrant changes and at the wrap, so clk_d loses or gains up to 62.5 ps and the divider slips.
     - high
     - The PI retimes its code on its own output clock. Every one-code step moves one leg, and a quadrant input switches only while it carries no leg.
     - Row pi_step_glitch: the blocks bench steps across all four boundaries and the wrap with 0 to 30 ps of bit skew at tt, ss and ff (4.4, 6.2 and 6.3 ps in the studies run of commit bf87f3d). The crossed corners at ff with 0.665 V and 125 °C and at ff with the passives at 1.2 give 11.1 and 11.4 ps, because the skewed bits settle inside the retiming flops' window there. They stand in signoff/pending, with four attempts at a capture that takes a count only when two successive samples agree in the design failures.
     - partly done
   * - 3
     - A quiet line still shows transitions, and a self-synchronising PRBS7 checker passes an all-zero stream.
     - high
     - Idle is entered and left by a control bit that blocks the votes. Acquire ends on 32 error-free PRBS7 words that hold transitions.
     - The logic bench cases quiet_line (a quiet line with residual offsets and slicer noise must end in lock_timeout) and all_zero_stream (never declares lock). The idle case and the model idle row are not built.
     - partly done
   * - 4
     - Idle holds a raw integral, which drifts up to 16 codes in 1 us.
     - high
     - Acquire uses a faster integral step. Idle holds the 64-word running mean of the integral.
     - Model idle row over 100 entry instants, RTL case at a ripple peak.
     - pending (logic)
   * - 5
     - The model's PI code ignored absolute timing, so 20 to 45 ps of clock path went missing while a width comparison still passed.
     - high
     - The PI table gives the absolute delay from the ck0 pin to the slicer clock pin under the lane's loads. The slicer model has a sampling delay. The CTLE is fitted in magnitude and phase.
     - Every lane run prints model_sampling_offset_ui, the distance of the model's sampling instant from the transistor eye centre.
     - done
   * - 6
     - Edge samples retimed on the data sample's edges lose them, giving stale votes.
     - medium
     - d0 and e0 are retimed on the next clk_d rising edge, d1 and e1 on the next clk_db rising edge, and each divider stage captures on the phase opposite its data.
     - The lane prints edge_word_errors, edge bits that differ from the data where the data holds. ``python3 -m rowlock.demux`` runs the late edge timing.
     - done
   * - 7
     - The lane bench trusts a failed RTL run, whose reset codes can still pass 127 bits.
     - medium
     - The lane command stops with an error unless the RTL run ends in tracking with no time-out, and prints the state, flags, trims and codes.
     - ``tests/test_lane.py`` runs the lane's training step on tests/cases/train_slicer_beyond_range.json, which must fail with cal_timeout, and on the same case with the slicer inside the range, which must pass.
     - done
   * - 8
     - The timing budget under-counted dither, duty error and SJ slew.
     - medium
     - Latency at most 3 words, clkbuf duty 50 +- 1% and skew at most 1.5 ps, budget lines kept apart.
     - ``python3 -m rowlock.pi spacing`` prints the clkbuf skew, duty and data-to-edge spacing, and the rows jitter_tolerance and timing_margin run at every corner. The one-mixer PI misses the duty target (61.2% at ss), which stands in signoff/pending as clock_duty; the model takes the measured clkb skew into the d1 and e1 sampling instants and into the timing margin.
     - partly done
   * - 9
     - The slicer's noise cannot come from .noise.
     - medium
     - CTLE noise from .noise. Slicer noise estimated from gm, node capacitance and integration time, marked as an estimate.
     - ``tests/test_slicer.py`` checks the estimator against a worked case and fails on a zero, negative or NaN result.
     - done
   * - 10
     - CTLE peaking drifts with the passive spread (5.5 dB at ss, 3.7 dB at ff for a 1.5 GHz zero).
     - medium
     - The zero sits near 1 GHz at tt, so peaking holds 5 to 7 dB.
     - ``python3 -m rowlock.ctle ac`` at tt, ss and ff prints peaking and DC gain. The row eye_slow is run by the lane at ss.
     - done
   * - 11
     - A 30-minute CI on 8 cores is exactly the 120-minute limit on 2 cores.
     - medium
     - CI is budgeted in CPU minutes.
     - ``.ci/run`` prints its CPU time.
     - done
   * - S1
     - pid and pie reach the PI's retiming flops with no defined arrival window, so a 31 to 32 step can be caught half old and half new.
     - high
     - Register pid and pie in the lane on the falling edge of clk_word, constrain the logic outputs to that edge, and time the short path into each PI's retiming flops.
     - pid and pie leave the logic from flops on the falling edge of clk_word. The timing of the path into the PI's retiming flops needs the flow, which is not built. The PI's own retiming is covered by the glitch bench with up to 30 ps of skew.
     - partly done
   * - S2
     - Acquisition starts on a quiet line right after calibration, votes of one sign wind up the integral, and lock times out on a good link.
     - high
     - After calibration the votes stay blocked and the integral held at zero until a control bit says PRBS7 is present. That wait has its own time-out.
     - The logic bench case late_data sets data_present 100 words after calibration and must lock within 2,000 UI, and no_data_present must end in data_timeout.
     - done
   * - S3
     - With a 16 mV LSB the two codes around the crossing can leave +11 and -5 mV, and a count-nearest-half rule cannot choose.
     - high
     - A half-LSB trim capacitor in each slicer is held on by cal. Calibration keeps the first code that decides ones, which leaves at most half an LSB with the step off.
     - The lane's offset run sweeps the codes with the half step on. ``python3 -m rowlock.slicer residual`` applies the same rule on 20 mismatch samples.
     - done
   * - S4
     - Idle entered soon after lock holds a frequency that is still settling, and the PI drifts 2 UI in 1 us.
     - high
     - Accept idle only after 512 words of tracking, show it in a status bit, and test idle at the first word allowed.
     - Model idle row and RTL case.
     - pending (logic)
   * - S5
     - "Far end quiet" is undefined. One held bit leaves 57 mV at the CTLE input, and outputs turned off leave the common mode floating.
     - medium
     - Quiet means both far-end outputs driven to the 0.50 V common mode with zero differential until cal falls.
     - The lane's offset run and ``rowlock.tx.quiet`` drive exactly that.
     - done
   * - R1
     - With a proportional step of 2 codes and a positive integral, acquisition carries into 3-code steps (11.7 ps), outside the glitch row, and one clk_word period falls to 1,988 ps.
     - high
     - The code change is clamped to 2 codes a word in acquire and track, in the RTL and in the model's ClockRecovery alike. The flow times clk_word at 1,984 ps.
     - Every case of the logic bench checks that no word changes the code by more than 2 and prints the largest step. ``tests/test_loop.py`` pins the clamp at exactly 2,048 LSB. The flow is not built.
     - partly done
   * - R2
     - Two PI tables and the glitch run cost about 24 CPU-minutes a corner, and faults rerun their benches at every corner, so the CI budget cannot close.
     - high
     - Faults enter the budget at their bench's cost. The blocks bench holds 10 CPU-minutes with a PI of about half today's devices.
     - The blocks bench prints cpu_minutes, the lane prints cpu_seconds_per_bit and ``.ci/run`` prints its CPU minutes. The PI is 292 devices. The blocks bench costs 11.9 to 12.3 CPU-minutes a corner in the CI run of commit 187c57a and stands in signoff/pending with three attempts, and the lane costs 3.9 to 4.3 CPU seconds a simulated bit, within its budget. That CI run took 85.6 CPU-minutes in all.
     - partly done
   * - R3
     - A PI leg enabled one code late moves no binding row, so it cannot serve as the fault that moves a model row.
     - medium
     - The model-row fault is chosen from the margin of a binding model row and shown on the model before it is planted.
     - Not built. No fault is planted yet.
     - pending (faults)
   * - R4
     - The lane's data code, a mean of codes that straddle 63 and 0, lands half a UI off.
     - medium
     - The mean is taken on the unwrapped phase accumulator and wrapped afterwards.
     - ``tests/test_lane.py`` holds codes that straddle the wrap in both orders and with unequal splits.
     - done
   * - R5
     - The lane's cost cuts came after the step that needs the most lane runs, and the idle state would leave the study tables stale.
     - medium
     - Logic and model first, then the PI, the lane's cost and both studies, which are run again after the idle state.
     - ``make wireload`` and ``make cross`` write doc/studies/wireload.md and doc/studies/cross.md, which name their runs, the commit and any paths that differed from it. The tables of commit bf87f3d hold every figure at every corner and crossing. They are run again after the idle state lands.
     - partly done
