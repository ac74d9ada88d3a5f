Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below has a failing case, its severity, the fix carried into the design, and the test or run that covers it. A second set of cases (S1 to S5) was found later by reading the plan and the specification, a third (R1 to R5) by reading the revised plan after the first lane, a fourth (V1 to V5) by reading the netlists, benches, model and logic of the landed lane of commit 5002dd4 and running it again on cases that no bench was tuned on, and a fifth (W1 to W4) in the same way after the code register, the idle state, the flow and the faults landed (commit 229f82b). A sixth (X1 to X5) came from reading the netlists, the glitch bench, the lane's slot check and the logic after twelve attempts at the clock pair (commit 6cc0d27), all five built and listed here, and a seventh (Y1 to Y5) from reading the planned pair repair against the recorded attempts before it was built. Status says what exists in this tree now.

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
     - The blocks bench prints the LSB and the worst residual over 20 mismatch samples at every corner. The logic bench case trim_range_ends puts offsets half an LSB inside each end of the range and must calibrate to codes -8 and +7. The blocks bench also draws 1,000 lanes (a CTLE offset shared by four slicers and one offset for each slicer) from the CTLE sigma over 30 receiver copies and the slicer sigma over its 20 samples, runs the calibration rule with the corner's LSB and noise, and prints model_cal_timeout_fraction and trim_range_sigma. No drawn lane ends in cal_timeout at tt, ss or ff, with the locked or with doubled wire loads. The range is 4.68, 5.02 and 4.14 sigma as locked and 5.30, 4.43 and 4.76 sigma with doubled loads, and the LSB 11.68, 12.30 and 10.54 mV and 13.16, 11.50 and 12.08 mV (wire-load study at commit 86b235e, schematic sigmas and LSB, model draws). The trim cells switch a PMOS between the integrating node and the capacitor, and seven unit cells are held on at each node, so the LSB changes little with the wire load (design failures).
     - done
   * - 2
     - Binary PI codes glitch at quadrant changes and at the wrap, so clk_d loses or gains up to 62.5 ps and the divider slips.
     - high
     - The PI retimes its code on its own output clock. Every one-code step moves one leg, and a quadrant input switches only while it carries no leg.
     - Row pi_step_glitch, now run through the code register (V2).
     - see V2
   * - 3
     - A quiet line still shows transitions, and a self-synchronising PRBS7 checker passes an all-zero stream.
     - high
     - Idle is entered and left by a control bit that blocks the votes. Acquire ends on 32 error-free PRBS7 words that hold transitions.
     - The logic bench cases quiet_line (a quiet line with residual offsets and slicer noise must end in lock_timeout) and all_zero_stream (never declares lock), and four idle cases that drive 0 V differential through the residual offsets and slicer noise, with the idle bit set 0, 2 and 8 words after the far end stops at +100 and −100 ppm, at the first word allowed and at a peak of the integral's ripple. Errors end 48 UI after the resume in every idle case (RTL on the model, with the demultiplexer's two words and the checker's refill).
     - done
   * - 4
     - Idle holds a raw integral, which drifts up to 16 codes in 1 us.
     - high
     - Acquire uses a faster integral step. Idle holds the 64-word running mean of the integral.
     - Row idle_recovery: 128 entry instants at each of +100 and −100 ppm from word 513 of tracking, the earliest the sequencer allows, 1 µs of idle with the far end stopped. Errors end 16 UI after the resume at tt, ss and ff, with the held frequency 23.7, 16.4 and 27.5 ppm off at worst (``signoff run --release`` at commit 89a4d98, model). Holding the raw integral instead gives 16, 64 and 32 UI and 39.0, 37.3 and 54.2 ppm. The RTL case idle_ripple_peak enters at a ripple peak.
     - done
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
     - ``python3 -m rowlock.pi spacing`` prints the clkbuf skew, duty and data-to-edge spacing, and the rows jitter_tolerance and timing_margin run at every corner. The one-mixer PI missed the duty target (61.2% at ss). The two-mixer PI gives 50.7, 52.1 and 49.2% at tt, ss and ff, so ss still misses by 1.1%, which stands in signoff/pending as clock_duty. The model takes the measured clkb skew into the d1 and e1 sampling instants and into the timing margin.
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
     - pid and pie leave the logic on the falling edge of clk_word and the lane's code register takes them on the next rising edge (V2). The flow constrains pid and pie as half-word outputs, and the glitch run times the path from the register into each PI's retiming flops.
     - see V2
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
     - Hold the mean in idle only after 512 words of tracking, show it in a status bit, and test idle at the first word allowed.
     - Status bit idle_ready (0x1 bit 8) is set at the end of the 512th tracking word. An earlier request is taken at once, sets idle_early and returns to acquire until the mean is learned (W3). The idle_late cases take idle as soon as idle_ready reads 1, and the model row idle_recovery starts its entry instants at word 513.
     - done
   * - S5
     - "Far end quiet" is undefined. One held bit leaves 57 mV at the CTLE input, and outputs turned off leave the common mode floating.
     - medium
     - Quiet means both far-end outputs driven to the 0.50 V common mode with zero differential until cal falls.
     - The lane's offset run and ``rowlock.tx.quiet`` drive exactly that.
     - done
   * - R1
     - With a proportional step of 2 codes and a positive integral, acquisition carries into 3-code steps (11.7 ps), outside the glitch row, and one clk_word period falls to 1,988 ps.
     - high
     - The code change is clamped to 2 codes a word in acquire and track, in the RTL and in the model's ClockRecovery alike. The flow timed clk_word at 1,984 ps, and after X3 at 1,968 ps.
     - Every case of the logic bench checks that no word changes the code by more than 2 and prints the largest step. ``tests/test_loop.py`` pins the clamp at exactly 2,048 LSB. The flow times clk_word at 1,968 ps and meets setup and hold at the slow and fast corners with a 5% derate.
     - done
   * - R2
     - Two PI tables and the glitch run cost about 24 CPU-minutes a corner, and faults rerun their benches at every corner, so the CI budget cannot close.
     - high
     - Faults enter the budget at their bench's cost. The blocks bench holds 10 CPU-minutes with a PI of about half today's devices.
     - The blocks bench prints cpu_minutes, the lane prints cpu_seconds_per_bit and ``.ci/run`` prints its CPU minutes. The PI is 292 devices. The blocks bench cost 11.9 to 12.3 CPU-minutes a corner in the CI run of commit 187c57a, and 33.6 to 36.2 in the CI run of commit e7dda8b, once the glitch run went through the divider and the code register (V2). The lane costs 5.3 to 5.9 CPU seconds a simulated bit with the register, and that CI run took 194.2 CPU-minutes in all. The blocks bench, the lane, the flow and the whole run stand in signoff/pending with their figures.
     - partly done
   * - R3
     - A PI leg enabled one code late moves no binding row, so it cannot serve as the fault that moves a model row.
     - medium
     - The model-row fault is chosen from the margin of a binding model row and shown on the model before it is planted.
     - The fault ctle_termination_load (both CTLE load resistors at 50 Ω) was shown on the model first and is caught by lock_time at ss (2,608 UI against 2,000, model) in ``signoff run --release`` at commit f371fa1. A load resistor at a tenth of its value was not caught (lock 832, 1,088 and 768 UI) and was not planted.
     - done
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
     - ``make wireload`` and ``make cross`` write doc/studies/wireload.md and doc/studies/cross.md, which name their runs, the commit and any paths that differed from it. The tables of commit bf87f3d hold every figure at every corner and crossing. Both were run again at commit 89a4d98, which holds the idle state, with the release run of that commit as their baseline. The wire-load table was run again at commit 86b235e on the two-mixer PI, and the crossed-corner table at commit 3844cc3.
     - done
   * - V1
     - The sampling-offset row read d0 alone. The one-mixer PI puts clk_db 24 to 25 ps late of half a period at ss, so with d0 0.021 UI early of the transistor eye centre d1 samples about 0.18 UI late of it, while the 0.9 UI eye hides this from the error count.
     - high
     - The row reads the worse of d0 and d1, each at its own instant, and the lane prints every slicer's signed offset (e0 and e1 from the crossing centre). The clock pair becomes two rows, clk_db and clk_eb rising within ±4 ps of half a period over 64 codes with mismatch.
     - Rows model_sampling_offset, pi_data_pair_spacing and pi_edge_pair_spacing at tt, ss and ff, with unit tests of unequal skews of both signs in both orders.
     - partly done: the rows and prints are built, and the pair rows and the sampling offset at ss miss (signoff/pending)
   * - V2
     - The PI code window rested on the logic's clock tree. A code from the logic reaches the PI's retiming flops 240 to 290 ps after a clk_d edge at ss, on top of the next capture edge, and the glitch run applied its codes on the ck0 grid, so no bench saw the real arrival.
     - high
     - A code register in the lane, 12 transistor flops clocked by the divider's clk_word, takes pid and pie half a word after the logic launches them, so the logic meets a half-word path and the path into each PI is short and fixed.
     - Row pi_step_glitch runs through the real divider, the code register and kit flip-flops that stand for the logic, with ±1 and ±2 code steps every word across every boundary and the wrap, at tt, ss, ff and the two ff crossings. The same run prints the register's setup and hold margins with the logic's clock delayed by 0 and 100 ps and 30 ps of skew between the bits. The flow constrains pid and pie as half-word outputs.
     - partly done: the glitch run gives 3.6, 5.1 and 2.7 ps at tt, ss and ff and 3.3 and 3.1 ps at the two ff crossings, but at ss with doubled wire loads the data code still lands on the data PI's capture and the run gives no figure (signoff/pending)
   * - V3
     - The model's margins assumed that the loop centres the clock pair. With d0 where the lane's RTL leaves it, the ss timing margin is 0.09 to 0.17 UI rather than 0.339.
     - medium
     - The timing margin, the voltage margin and the error rate take each data slicer at its own instant, trial by trial, and report the worst. Dither is measured about the eye centre.
     - Stretch rows timing_margin and jitter_tolerance, and a unit test that places d0 and d1 asymmetrically about the eye centre.
     - done
   * - V4
     - Doubled wire loads shrink the trim LSB to 5.8 to 6.8 mV, so the 4-bit range covers 2.6 sigma of the combined offset against 3.5, and about 1.6% of lanes at ff would end in cal_timeout. No row covers the range.
     - medium
     - The wire-load study reports the LSB, the range over the combined sigma and the model's share of 1,000 mismatch draws that end in cal_timeout. The trim is resized once the specification is built.
     - The 1,000-draw model run at locked and doubled wire loads, in the wire-load table. The table now gives, for each run and corner, the LSB, the range over the combined sigma, the cal_timeout share, the signed sampling offsets of d0 and d1 and the clock pair spacing. Outside the study, the slicer runs and the draws at doubled loads (``python3 -m rowlock.offsets blocks --wscale 2 --slicers``) give an LSB of 6.59, 6.81 and 5.82 mV, a range of 2.67, 2.78 and 2.33 sigma and 0.6, 0.4 and 1.9% of lanes in cal_timeout at tt, ss and ff.
     - the wire-load study at commit 89a4d98 gives an LSB of 6.59, 6.81 and 5.82 mV, 2.67, 2.78 and 2.33 sigma and 0.6, 0.4 and 1.9% of drawn lanes in cal_timeout with doubled loads; the trim is not resized (signoff/pending)
   * - V5
     - ``cal`` leaves the pads connected. The transmission gate is about 1.4 kΩ across 50 Ω per side, so 93 to 95% of any far-end differential reaches the CTLE during calibration, while the model takes ``cal`` as a short.
     - medium
     - The model takes ``cal`` as the real gate, and the datasheet states the largest far-end differential during calibration that keeps the residual within its row, as a condition of use.
     - The blocks bench measures the gate's on resistance in a DC run (887, 1,339 and 575 Ω at tt, ss and ff at nominal devices), and the model takes it. ``make calibration`` runs the lane's offset run with the far end quiet and at 10 mV, beside an operating point of the far end, channel, termination and CTLE. At tt 0.762 of the far end's differential reaches the CTLE output, so a far end within 6.5 mV keeps the worst residual within 10 mV.
     - done at tt; the datasheet states the limit as a condition of use
   * - W1
     - The slicer behind each word bit differed between the transistors and the logic. The demultiplexer retimes d0 through a latch and d1 through a flop on clk_db, so bit 0 of each word, the oldest, is a clk_db decision, while the calibration logic counted the even bits as d0 and the model placed d0 in slot 0. On silicon d0's sweep would watch d1, and most lanes would end in cal_timeout. No bench closed the path.
     - critical
     - One order, stated in the datasheet's port table and the same in the demultiplexer, the logic and the model: the even bits of dword and eword come from d1 and e1, the odd bits from d0 and e0. The model's clkb skew masks follow it.
     - The demultiplexer bench fails unless every word bit carries the slicer of that order, and it prints the lag of the words behind their decisions, which the lane reads them with. The lane's offset run reads every slicer's crossing code through dword and eword in the logic's order and prints how many differ from the codes at the slicer pins (row offset_word_slot_errors, 0 at every corner). The planted fault calibration_slot_order puts the old order into the logic, and the logic bench catches it (10 of 14 cases fail).
     - done
   * - W2
     - The code register took its clock from the clk_word output net, which would also carry the logic's clock root. At ss with doubled wire loads the data code reaches the data PI's retiming flops 206 to 233 ps after the clk_d rising edge, on its capture at 230 to 239 ps, and the register has no reset.
     - high
     - A private register clock retimed on clk_d for the data half and on clk_e for the edge half (a buffered ripple tap until the two-mixer PI, whose edge code it brought onto the edge PI's capture with doubled wire loads), a separate buffer for the logic's clock root loaded with the flow's root and route, the 1:2 stage's capture flops on clk_word, and an asynchronous reset for the register.
     - The glitch bench (its own sign-off bench) at tt, ss and ff, and at ss with doubled wire loads, prints each half's setup and hold against its own PI's captures (rows code_window_data_setup, code_window_data_hold, code_window_edge_setup and code_window_edge_hold, at least 25 ps). With the edge half retimed on clk_e the least margin is 44.6 ps (data hold at ff), and at ss with doubled wire loads the edge setup is 84.2 ps, with no pulse slipped (glitch bench through ``signoff sim`` at one corner each on the circuits of commit 6f689f6, schematic). The ripple tap gave 11.8 ps of edge setup and 16 slipped pulses there on the two-mixer PI (circuits of commit 5de6cef). The lane's offset and PRBS runs take their codes through the register with its clear, and the lane prints the word bits' margins at both clk_word edges.
     - done
   * - W3
     - An idle request made before idle_ready waits in track with the votes open, so a link layer that stops the far end when it asks leaves the loop voting on a quiet line for up to 512 words, and the integral then needs some 1,400 UI after the resume.
     - medium
     - A request in acquire or track while idle_ready is low is taken at once and sets idle_early (0x1 bit 13), which a write to status clears. A write that sets the idle bit reaches the sequencer on its own edge, so the vote of the first quiet word is blocked. Idle holds the running mean, and returns to track once the lane has tracked 512 words in a row since acquire, and before that to acquire with a new lock timer and locked cleared. The model's sequencer repeats the rule, and the datasheet tells the link layer to wait for idle_ready and gives the cost of an early request.
     - Logic bench cases idle_early_after_resume, idle_early_first_track and idle_early_acquire, each at +100 and −100 ppm, stop the far end in the word of the request and check the state, idle_early and its clearing, the blocked vote and the frequency register. After a resume the errors end 48 UI after the far end resumes, with the mean held 10.4 and 14.4 ppm off. 16 words into the first tracking or into acquire the lane locks again 560 UI after the resume with no time-out (logic bench at commit 8b5e0ff, RTL on the model). model_agreement runs the model's sequencer and loop against the RTL over 2,000 words with an early idle in acquire and another after a resume, and no word differs. Unit tests in tests/test_loop.py hold the 511 and 512 word bounds.
     - done
   * - W4
     - The datasheet's largest far-end differential during calibration, 6.565 mV, is the tt figure, while the crossed-corner study gives 5.168 mV at ss at −40 °C, and the logic's counting rule leaves a larger residual than the noiseless search.
     - medium
     - The condition of use quotes the smallest limit over the corners and crossings, with the residual of the logic's own rule, from one run.
     - ``make far-end`` (``python3 -m rowlock.studies far-end --workers 2``) runs at tt, ss, ff and the four crossings an operating point of the far end, channel, termination and CTLE with cal high, the trim ladder at every code, the slicer noise estimate and the CTLE noise. It computes the residual that the calibration rule leaves (64 decisions a code, first count past half, CTLE and slicer noise together), exceeded with a chance of at most 1e-6 at any offset within the trim's reach. The smallest limit is 0.917 mV at ss, where the ladder's largest step is 13.81 mV and the rule leaves 9.30 mV (far-end study at commit 86b235e, schematic, 5.4 CPU-minutes). Before the trim was resized it was 1.969 mV, with a 12.38 mV step and 8.50 mV left (commit 6ce34c7). The datasheet quotes it through the study table, and tests/test_offsets.py checks the rule's residual against the model's calibration rule.
     - done; 0.92 mV at ss
   * - X1
     - The register's clear cannot restart a stopped PI. Every code bit reaches the legs only through flops clocked by the PI's own mixer, so once that clock stops code 0 never gets in, clk_word stops and the logic's reset synchroniser never releases. Asserted while the lane runs, the clear is an untimed jump to code 0 that no bench ran.
     - high
     - The logic's reset (rst_n) also clears every state flop and latch of both mixers (count, quadrant, port and hold) to code 0 asynchronously: a 2-fin pull-down on each flop output, a pull-up on each latch's inverted node and on each port select, and one inverter for the flops' clear.
     - The glitch bench asserts rst_n for three clk_d periods at 0, 120 and 240 degrees of clk_d while the lane runs at data code 40, and starts both PIs with both port latches of every mixer at mid-rail by ``.ic``, where both quadrant selects conduct and the shaper inputs sit near mid-rail. That state is an unstable balance: with the clear held off the ports resolve within 0.2 ns and the PI runs on, so no state holds a mixer stopped while the reference clocks run. Each case prints its restart in words (row glitch_restart, at most 4).
     - done; the worst restart is 1.47, 1.37 and 1.46 words at tt, ss and ff, and from the stopped state 0.82, 0.86 and 0.80 words (glitch bench at commit 1d99b98 with this bench, outside CI, schematic)
   * - X2
     - The slot check cannot see a swap between two slicers that cross at the same code. offset_word_slot_errors compares each slicer's crossing code through the words with the code at its pins, and in the CI run of commit 6cc0d27 the trained trims of d1 and e1 were both −1 at tt, ss and ff, so a d1/e1 swap would read 0.
     - medium
     - Each word bit is traced to its own slicer. After the trim sweep the offset run holds the four slicers at trim ends for two windows of 1.375 ns (d0 +7 and +7, d1 +7 and −8, e0 −8 and +7, e1 −8 and −8), so each gives a two-bit signature of its own at its pins, and each place of dword and eword is traced to the slicer whose signature it carries. The run fails if a slicer does not give its own signature at its pins.
     - The lane bench at every corner prints offset_slot_identity_errors, the word bits that carry another slicer than the datasheet's or none (row slot_identity, at most 0), beside the kept row word_slot_errors. tests/test_lane.py builds words with d1 and e1, e0 and e1, d0 and e0 or d0 and d1 swapped, each pair crossing at one code, on which the crossing check reads 0 and the signature check 8, and words with a stuck or a mixed place.
     - done; 0 bits at tt, ss and ff (lane bench through ``signoff sim`` at commit 610c25a and in the CI run of commit f1e5527, schematic), and 0 at every corner with doubled wire loads (wire-load study at commit 86b235e)
   * - X3
     - Two-code steps where the table steps are largest are never run. The glitch bench stepped codes only at the quadrant boundaries, where single steps are 1.2 to 1.8 ps, while the tables put two-code moves of 11 to 13.5 ps mid-quadrant, and the flow timed clk_word for 7.8 ps.
     - medium
     - The downstream timing is designed to two steps of the specification's 8 ps. The flow times clk_word at 1,968 ps, and the demultiplexer bench states its retime margins with every clk_d period 16 ps short.
     - The glitch bench walks by +2, −2, +1 and −1 codes from codes 5 and 37, where the ff tables' largest two-code steps start, and prints the largest period change of any step (row glitch_two_code_period_change, at most 16 ps). The flow at 1,968 ps gave 27.6 ps of slow setup slack, 20.3 ps of fast hold slack and no routing violation (``make flow``, schematic netlist of the logic, outside CI). ``python3 -m rowlock.demux --corner ss --margins --short-period-ps 16`` gives a retime setup of 37.4 ps and hold of 50.5 ps against 51.9 and 50.5 ps at the full period, with no word or slot error (schematic).
     - done; the largest period change of any step is 10.2, 8.1 and 12.0 ps at tt, ss and ff, and the boundary steps give 3.74, 4.62 and 3.12 ps on clk_d and clk_e and 4.56, 6.16 and 3.01 ps on clk_db and clk_eb (same runs)
   * - X4
     - No design that sets one skew can hold the one-mixer pair at every code, because its spacing follows a pattern inside every quadrant that spans 12, 10 and 7.6 ps at ss, tt and ff. The recorded complement mixer removed the pattern but spread with mismatch.
     - high
     - Two mixers a PI: the second takes the complement of each quadrant clock, so clkb's rising edge comes from PMOS legs as clk's does, and its own latches take the first mixer's retimed count half a period later. The clock buffer's coupling is as strong as its first stage, which halves the pattern over the codes (2.5 ps peak to peak at ss without mismatch). The per-lane spread is left to a centring of each lane's median in a later step.
     - The pair rows at the locked seeds: −2.53, −3.52 and −2.41 ps for the data pair, and +1.74, +5.59 and +1.24 ps for the edge pair at tt, ss and ff (blocks bench at commit 1d99b98, schematic). ``make contributions`` switches the mismatch on one device group at a time, and ``make pairs`` runs both tables over 10 seeds at ss, each sign judged on its own.
     - data pair met; edge pair open at ss (signoff/pending)
   * - X5
     - The README's set-up fails on a machine whose python3 is the distribution's own. ``make setup`` ran pip into whatever python3 came first on PATH, and with Debian's Python 3.13 first it stopped with externally-managed-environment (PEP 668) before any test.
     - medium
     - ``make setup`` builds a virtual environment in build/venv with the python3 on PATH and installs requirements.txt into it. Every make target and every bench command of the sign-off configuration runs build/venv/bin/python, by a relative path, so that a fault's copy of the project and its build runs its own copy. ``.ci/run`` installs the distribution's venv package and shared libpython (for cocotb) where they are missing.
     - tests/test_setup.py checks that every bench command and the make targets run that interpreter and that the setup recipe builds the environment. A clean clone with /usr/bin first on PATH (Debian's Python 3.13) and an empty HOME ran ``make setup``, the whole pytest suite and the logic bench (``signoff sim signoff/rowlock.toml logic``), and the planted fault calibration_late_code failed logic_failures in signoff's copy. The CI run of commit f1e5527 on a clean clone with Debian's Python 3.13 first on PATH and an empty HOME built the environment on that interpreter, passed 1,051 tests and ended in SIGNOFF OPEN with 41 of 42 rows and 4 of 4 faults, in 29 minutes and 151.5 CPU-minutes.
     - done
   * - Y1
     - A skew actuator ahead of the cross-coupled clock buffer is averaged away, and the coupling brings half of the falling-edge dependence back into the pair.
     - high
     - No actuator is built. The coupling was measured rather than assumed: the two mixers' falling edges carry the opposite code pattern to their rising edges, so the equal-strength coupling flattens the pair over the codes. The clock buffer's duty is 52.1% at ss, and the demultiplexer bench's retime hold there is 50.5 ps with clk and clkb at 50% and was at least 34.98 ps up to 54% (design failures).
     - The coupling comparison in the design failures, and the spacing bench (``python3 -m rowlock.pi spacing``), which gives a duty of 50.7, 52.1 and 49.2% at tt, ss and ff.
     - done
   * - Y2
     - A pair loop's amplifier offset would take the whole ±4 ps window.
     - high
     - No loop is built. A later centring step gets its own line in the window.
     - none applies yet
     - not applicable yet
   * - Y3
     - A loop would still be settling when the lane reads the pair.
     - medium
     - No loop is built. A later centring is set at calibration and read only after its settling.
     - none applies yet
     - not applicable yet
   * - Y4
     - The target of mean plus three sigma of the signed worst code penalises a centred pair.
     - high
     - Each sign is judged on its own: mean + 3 sigma of each seed's most positive code, and mean − 3 sigma of its most negative code.
     - The pair and contribution studies print the mean and sigma of each seed's median, of its most positive and most negative codes, and each code's largest distance from its seed's median on either side (``rowlock.studies.sign_statistics``, with unit tests).
     - done
   * - Y5
     - The cost does not close: a two-mixer lane with a loop reaches about 2,015 devices and 7 CPU seconds a simulated bit.
     - high
     - The lane is held to 2,000 devices and the whole CI to 160 CPU-minutes. The lane has 1,898 devices (two PIs of 586).
     - ``.ci/run`` prints its CPU minutes and each bench's. The CI run of commit 7efa64f (clean clone, empty HOME, 8 cores) took 142.1 CPU-minutes and 30 minutes, with the lane at 3.67, 3.35 and 5.34 CPU seconds a simulated bit at tt, ss and ff over 270 bits (the ff offset run stalled at 2 ps and ran again at 1 ps), the blocks bench at 4.78, 4.83 and 5.00 CPU-minutes and the glitch bench at 13.59, 13.02 and 14.39, over its 13 (glitch_cost in ``signoff/pending``); that of commit f1e5527 took 151.5 CPU-minutes, with the glitch bench at 17.76, 16.49 and 19.47 on PULSE quadrant clocks.
     - done for the lane and the whole run; the glitch bench is over its own 13 CPU-minutes (signoff/pending)
