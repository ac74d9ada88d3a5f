# Design failures

Each entry gives what failed, its cause and the fix now in the tree.

## Lane

**The whole lane had no operating point.** ngspice failed its transient operating point with a timestep too small, because the latches, dividers and retiming flops have many stable states. The lane runs now start from a supply ramp of 200 ps with `uic`.

**The CTLE stayed off for the first 100 ns.** From a cold supply the bias servo charges its 1 pF compensation capacitor at about 5 µA, so the CTLE outputs sat at vdd for the whole of a short run. The lane command now runs the bias alone to its operating point and starts `nbias` there with `.ic`.

**The lane ran at 18 CPU seconds a bit.** About 2,850 BSIM-CMG devices cost some 14 µs each per iteration, and a 1 ps maximum step gave over 125 time points a bit. The runs now hold the step to 2 ps, not 1 ps.

**The lane stalled at steps over 2 ps.** With a 4 ps step the transient aborted at 0.8 ns on an inner node of a skin-effect branch of the channel, whose fitted branches reached time constants of 0.5 ps. The ladder was refitted with no time constant under 3 ps and 34 sections instead of 50. Steps of 2.5 and 3 ps still stalled at ff at a fixed instant during a bench clock edge (0.29 ns), with trapezoidal and with gear integration and with more Newton iterations, so the lane holds its step to 2 ps and repeats a stalled run at 1.5 ps.

**The ff lane ran past its time-out.** A stalled ff run repeated at 1.5 ps took longer than the bench's 45 minutes. The bench's time-out is 110 minutes now, and the 2 ps step avoids the repeat.

**The mismatch seed of the deck was ignored.** ngspice keeps the first `.option seed` it reads, and the header comes first. The lane now draws from the header's seed 1 and fails if the header sets another.

**The kit's extracted flip-flop had no operating point.** The extractor's `$` annotations put `w=` and `l=` on the parasitic resistors, and even with them removed ngspice 45 returned NaN at every node. The load flops use the kit's schematic netlist, with its devices renamed for OSDI and without `W`.

**The model sampled 0.06 UI from the transistor eye centre.** At tt the model's eye at the slicer input sat 6.1 ps later than the transistor eye, and the lane's data clock 3.3 ps later than the PI table said (lane run of commit f97377b with `signoff sim`, schematic). The CTLE AC bench loaded each output with 12 fF of capacitors standing in for four slicers, so its fitted output pole sat at 17.3 GHz, where four real slicer inputs put it at 97 GHz. The PI bench loads its buffer with stand-ins for one slicer clock pin and nominal devices, while the lane's clk_d also drives the divider and both demultiplexers' retiming flops. The CTLE benches now carry four real slicers per output pair, and the lane moves the PI table onto the clock delays that its own offset run measures at codes 0 and 16.

**The clock input energy read 0.2 fJ a bit.** The first figure integrated the power into the ck pins, which are capacitive and return over a cycle what they take. The lane now integrates the power that the four sources deliver through their 100 Ω, which is what a clock driver pays.

**The lane ran at 10 CPU seconds a bit.** Its 2,520 devices cost about 12 µs each per Newton iteration, and the PIs, demultiplexers and kit load flops held 2,256 of them. `.option klu` and an offset sweep cut from 10.5 to 6.5 ns of simulated time (a hold of 312.5 ps a code, which gives every slicer a settled decision at its own phase) brought the old lane to 37.7 CPU-minutes for 220 simulated bits, still 10.3 s a bit on a loaded machine (lane run at tt outside signoff, schematic). The hand-written PI (292 devices), demultiplexer (164) and divider (36), and the kit flop's own D and CK pin stages as word loads (8 devices, within 0.4% of the whole flop's charge on both pins at every corner), bring the lane to 1,150 devices. The CI run of commit 187c57a measured 4.2, 3.9 and 4.3 CPU seconds a simulated bit at tt, ss and ff.

**The ff lane stalled at 2 and at 1.5 ps.** With the hand-written PI, demultiplexers and divider, the ff offset run stopped with a timestep too small 2 to 3 ps after a clk_e edge, at 1.0 ns with a 2 ps step and at 5.0 ns with 1.5 ps (studies run of commit 89bc895, schematic). A 1 ps step ran the same deck to its end in 6.6 CPU-minutes, and a 1e12 Ω shunt on every node did not help. A stalled run is now repeated at 1 ps. The cause was the word-load stand-in: the master node of each of the 16 load flops sat on the drains of its two clocked input devices and nothing else, and it floated while the master was shut. At ff, Newton failed at the first clk_1g edges (0.99 ns in the PRBS run of the CI of commit 5f8004f, and 1.0 ns in its offset run), though ngspice named unrelated nodes (a trim input, a channel section), and a clock grid shifted by 0.1 ps or a 1.9 or 2.1 ps step ran past it. A 0.1 fF capacitor on that node ran both decks past that point at 2 ps (to 1.1 and 1.2 ns), and the kit flop's whole master latch (14 devices) ran the whole ff lane at 2 ps, but took 11% more CPU time than the capacitor over the first 4 ns of the PRBS run; the master inverter alone still stopped at 0.42 ns. The stand-in keeps its 8 devices and puts 0.13 fF on the node, the charge that the master's inverter gates and keeper drains draw at tt, and both pins stay within 0.5% of the whole flop's charge at tt, ss and ff (`python3 -m rowlock.demux --pins`). The 1 ps repeat stays as a guard.

**The logic read each data pair in the wrong order.** The demultiplexer retimes d0 through a latch that closes on clk_d and d1 through a flop on clk_db, so at each clk_2g edge the pair holds d1 from 375 ps back and d0 from 250 ps back, and bit 0 of each word, the oldest, is a clk_db decision. The demultiplexer bench aligned its words at bit 11 of a stream whose even bits drive s0 (`python3 -m rowlock.demux --corner tt` at commit 229f82b), while the calibration logic counted the even bits as d0 and e0 and the model placed d0 in slot 0. On silicon each sweep would have watched the other slicer of its pair, and most lanes would have ended in cal_timeout. No bench closed the path, because the lane found the offsets at the slicer pins, trained the logic on the model, and its PRBS compare accepts any rotation. The logic and the model now take the even bits from d1 and e1 and the odd bits from d0 and e0, the demultiplexer bench fails unless every word bit carries the slicer of that order, and the lane's offset run reads every slicer's crossing code through dword and eword in the logic's order and compares it with the code at the slicer's pins (row offset_word_slot_errors). The planted fault calibration_slot_order puts the old order back into the logic.

**The slot check could not see two slicers that cross at one code.** `offset_word_slot_errors` compares each slicer's crossing code read through the words with the code at its pins, and the trained trims of d1 and e1 were both −1 at tt, ss and ff in the CI run of commit 6cc0d27, so a swap of their word lines would have read 0. After the sweep the offset run now holds the four slicers at trim ends for two windows, which gives each its own two-bit signature, and traces every word bit to the slicer whose signature it carries (row slot_identity). On words built with d1 and e1, e0 and e1, d0 and e0 or d0 and d1 swapped, each pair crossing at the same code, the crossing check reads 0 and the signature check reads 8 (tests/test_lane.py). The two windows add 22 UI to the offset run, about 1.4 CPU-minutes a corner at 3.9 CPU seconds a bit (lane bench through `signoff sim` at commit 610c25a, schematic: 0 bits traced to another slicer at tt, ss and ff, and 270 simulated bits).

## Blocks

**A relative run folder broke the runner.** The deck included the header by a path relative to the project root while ngspice ran inside the run folder. `rowlock.spice.Context` now resolves the folder first.

**The CTLE tails dominated its offset.** 16-fin tails at gm/ID 4.3 gave 12.9 mV sigma at the output. 12-fin tails at gm/ID about 3, with the degeneration retuned, give 9.8 mV sigma over 30 seeds at tt, of which 3.7 mV comes from the tails.

**CTLE peaking spread over corners.** A zero near 1.1 GHz spread peaking by 1.5 to 2 dB, lowest at ff where RS·CS falls to 0.64 times. A lower zero with a smaller degeneration ratio holds the spread to 0.6 dB.

**The CTLE's cal gate made the first iteration singular.** For some seeds the first plain iteration of the shorted inputs was singular, and the runner fails a run on that message. The CTLE decks go straight to gmin stepping with `.option noopiter`.

**The line took the wrong impedance in scikit-rf.** `DefinedGammaZ0` in scikit-rf 2.3 ignores a `Z0=` argument, so the loss came out 0.34 dB low at 1 GHz. The line impedance is passed as `z0=` and the port impedance as `z0_port=`.

**The differential S21 came out zero.** `se2gmm` pairs ports in the order inp, inn, outp, outn, and the first order did not. A test holds the differential S21 equal to the single-ended one.

**The channel delay was 143 ps.** The skin term's internal inductance is 53% of the external inductance at 4 GHz on a line this lossy. A relative permittivity of 3.1 gives 131.9 ps.

**A factor of 2 in pJ/bit passed its test.** `pytest.approx` adds an absolute tolerance of 1e-12, as large as the values near 1e-12 under test. The energy tests pass `abs=0`.

**The PI stopped at start-up.** Gating every leg of a port while its select moved stopped the output clock, because at code 0 all legs sit on one port and the flops that release the gate are clocked by that output. Only the edge legs (0, 1, 14 and 15) are gated now.

**The PI ports collapsed at ss.** A stacked tristate mux of one fin, driving 16 leg gates and 3 fF, could not finish an edge in half a period at 0.665 V and 125 °C, so the mixer stopped crossing its threshold and the select flops stopped. Each port is now a pass-gate mux ahead of a real inverter that drives a fixed 2 fF and the legs.

**The PI jumped 17.6 ps at ff.** The port edges ended before the later phase started, so the mixer node rested on a ratioed plateau that crossed the restoring inverter's threshold between two codes. 24 fF on each mixer node brings the largest ff step to 8.7 ps on the codes measured, which is still over the specification's 8 ps. Slower ports cannot be used, because the ss edges are about 1.75 times longer.

**The PI table was S-shaped within a quadrant.** With 60 to 70 ps port edges the legs on the two ports fought, and steps ranged from 1.5 to 7.6 ps. Slower, centred port edges bring the tt steps to 1.8 to 6.4 ps.

**The divider bench oscillated.** With both bench clock sources starting low every divider stage was a ring oscillator. The clkb source starts high, so the two clocks are complementary from time zero.

**A fixed slicer delay hid a demultiplexer slip.** Sweeping one fixed settling time only shifted the stream by two bits, and re-alignment hid it. The margin bench ramps the settling by one step a period and compares each retimed bit with its own expected bit at the flop output.

**The slicer showed +46 to +60 mV of offset at code 0.** Single-ended trim capacitors left a different number of switched bottom nets, each with its wire load, on the two integrating nodes. Each weight is now a pair of cells, one per node, and the code turns on exactly one of them, so the node load is the same at every code.

**The trim weights were not binary.** The off-state coupling of an NMOS switch does not scale with its capacitor. A weight of w is now w unit cells merged, each with its own unit switch and wire.

**The slicer had ±6.4 mV of hysteresis.** With the NAND latch inputs at the top of the NMOS stacks, the load on the StrongARM output nodes followed the held bit. The latch inputs sit at the bottom of the stacks now, and the hysteresis is under 1 mV.

**The slicer resolved in 68 ps at ss** under the trim load. A larger core (tail 16 fins, pair 10, cross-coupled NMOS 8 and PMOS 5, NAND 4) resolves 20 mV in 46 ps.

**The slicer input capacitance read 2.5 fF.** The raw charge included the kick-back of each precharge. The difference between a falling and a rising input step gives 0.38 fF.

**The model rejected the ss PI table.** The model required a strictly rising table, and the data PI steps back 0.27 ps at code 28 at ss, so the blocks bench stopped at ss before it printed its rows. The model now takes a table that steps back by less than an eighth of a turn, and the loop lives with the step, while the row pi_data_step_min still reports it.

**The slicer offsets of the blocks bench cost 29 CPU-minutes.** Each of the 20 samples ran a 120-cycle input ramp at code 0 before its calibration sweep. The raw offset of a sample is now its residual plus its kept code times the LSB, which agreed with the ramp within 0.76 mV on all 20 samples at tt and costs 10.6 CPU-minutes. The calibration and residual of each sample are now found by a successive-approximation search in one transient of 12 cycles, and the 20 samples cost about 2 CPU-minutes.

**The lock and jitter trials left out the clkb skew.** The batch lane that runs the blocks bench's lock, tracking and jitter-tolerance trials placed d1 and e1 exactly half a period after d0 and e0, while the lane model that trains the RTL took each pair's measured clkb skew. With the skews in (24.7 ps on the data pair and 21.1 ps on the edge pair at ss), the ss model rows move from 0.55 to 0.35 UIpp of jitter tolerance, from 0.379 to 0.339 UI of timing margin, from 0.125 to 0.147 UI of dither and from 640 to 864 UI of lock time (model rows from the blocks run at ss of commit f382516 outside CI, before and after). A test now holds the batch lane's decisions equal to the lane model's with unequal data and edge skews of both signs.

**The blocks bench still costs more than 10 CPU-minutes a corner in CI.** The third attempt ran the PI and slicer decks on KLU, which saved 5% on a PI table and 3% on a slicer sample at ss. Two more cuts were measured and not kept. Holding each table code for one cycle instead of two halved a table, but the measured edge still carried the code before, and the ss table moved by up to 2.6 ps, by more than 1.3 ps at codes 4, 12, 16, 20, 24, 32, 44, 48, 52 and 56, where three or more bits change. Moving between the glitch run's boundaries in 3 cycles instead of 6 saved 3%, but the tt figure went from 4.36 to 4.90 ps, so the PI was still settling when the next step came. With KLU the blocks bench cost 9.7 CPU-minutes at ss beside one lane run (`signoff sim` with the code of commit f382516, schematic), and more in CI, where all the sign-off runs share the 8 cores.

**A skewed clock pair leaves the loop a dead band.** The loop votes with e0 on clk_e and e1 on clkb_e. Where clkb_e rises later than half a period after clk_e by more than the spread of the data crossings, e0 votes early and e1 votes late over a band of phases, the votes cancel, and the loop rests wherever acquisition leaves it inside that band. Over 400 model acquisitions from random start phases at 0 ppm, the data instant at which the loop settles spreads over 0.027 UI at tt, 0.097 UI at ss and 0.155 UI at ss with doubled wire loads (model, blocks parameters of the studies run of commit bf87f3d, whose clkb skews are 3.8, 24.7 and 33.6 ps on the data pair). The lane's one RTL acquisition at ss with doubled loads settled 0.138 UI from the model's eye centre and 0.148 UI from the transistors', against the specification's 0.1, and at ss with the locked loads 0.011 and 0.021 UI, so the figure at ss records where acquisition stopped, not a margin. The skew comes from the one-mixer PI's duty error, whose three recorded attempts are described under the clock buffer's duty target, and model_sampling_offset at ss with doubled loads waits on that fix.

**Skewed code bits meet the PI's retiming edge at two crossings.** The glitch run applies each change at one of four instants a quarter period apart on the ck0 grid, with the six bits spread over up to 30 ps. At ff with 0.665 V and 125 °C and at ff with the passives at 1.2, the worst period (11.1 and 11.4 ps, against 8, studies run of commit bf87f3d) follows the 15 to 16 step with 30 ps of skew at the instant 125 ps into the period. The last bits settle about 15 ps before the retiming flops' clock edge, so the flops take a count partly old and partly new for one cycle. A change, with its skew and the flops' window, covers some 50 of the 62.5 ps between instants, and the clock edge moves with the PI delay from corner to corner, so at tt, ss and ff no instant falls in the window because of where that edge lies, not by a margin. Moving the retiming edge would only move the corner where the collision happens.

Four captures that take a new count only when two successive samples agree were tried on a copy of the PI, each on the glitch run at both crossings first (schematic, mismatch on, seed 1):

1. Transmission gates sampled the folded bits at the end of the falling edge, and a shared compare node gated the slave clock (332 devices). The crossings gave 4.5 and 5.6 ps, but ff gave 36.5 ps: a mismatch left the shared node at 0.25 to 0.45 V, where its inverter still passed the load, so counts that were never applied reached the legs.
2. The raw bits were sampled and folded after the sample, with a skewed latch holding the verdict (334 devices). The hot crossing lost pulses (282 ps), because a refused load left c4 floating while c4d switched, and the half-selected leg 15 and port request stopped the clock.
3. c4 drove only its select gates (334 devices). The crossings gave 4.5 and 3.8 ps, but ss gave 8.25 ps, because two quadrant changes loaded on consecutive edges and hold fell for 50 ps.
4. One more device refused the load right after a quadrant change (335 devices). The crossings, tt, ss and ff gave 4.55, 3.85, 4.55, 6.89 and 3.78 ps, and the data table stayed inside its rows (largest steps 6.87, 6.25 and 7.59 ps, smallest 1.43, 1.69 and 0.25 ps at tt, ss and ff).

The fourth is not in the tree yet. Its slave clock closes only 0.5 to 2 ps before the masters open, its compare is ratioed rather than regenerative, the smallest ff step fell from 1.13 to 0.25 ps, and it has not run on the spacing bench, with doubled wire loads or in the lane, where its 43 devices would take the lane from 1,150 to 1,236 devices.

**Four more attempts at the clk/clkb pair missed the duty target.** Probes on the spacing bench put the ss error in the port shapers: their 12-fin PMOS is weak, so slowi rises in 96 ps, falls in 72 ps and peaks at 0.54 of 0.665 V, and the mixer node itself runs at 60% duty (50.7% at ff). The restore, output and clock buffer add only 0.3 to 0.6%. The duty also moves with the code (57.6 to 61.1% over the bench's four codes at ss). All four attempts ran on a copy of the PI (schematic, mismatch on, seed 1):

1. Shaper PMOS of 15 fins (292 devices) gave 45.4, 45.5 and 46.5% at ss, tt and ff. Three fins moved ss ten times as far as ff, so one fixed ratio cannot hold the corners, and mid-quadrant codes still read 3 to 5% below codes 0 and 63.
2. Adding lvt leg NMOS and a 4-fin restore PMOS (292 devices) gave 56.1, 48.3 and 48.1%. At ss the ports stop at 0.59 V, so the lvt legs turn on late.
3. Shaper PMOS of 17 fins with lvt leg NMOS (292 devices) gave 53.0, 48.0 and 48.3% (54.2% at ss with doubled wire loads) and a clkb skew within 2.7 ps at every corner, but the glitch run at ss lost half a period (129.8 ps) when all six bits stepped from 31 to 32 or 33, most likely because the 11 ps longer ss delay moved that change into the retiming flops' window (not probed).
4. A duty loop on top (301 devices: 100 kΩ and 10 fF averages of out and outb, a five-transistor amplifier integrating onto 240 fF, and a trim PMOS on each shaper) brought the table's clkb skew to 0.44, −0.68 and −0.75 ps at ss, tt and ff and 0.82 ps at ss with doubled loads. The spacing bench still read 53.1% at ss, because the loop starts 60 mV off for its first 3 ns and every 21-code jump pushes it off again within the bench's 8-cycle holds, and the ss glitch run failed as in the third attempt.

A loop that settles within one or two cycles, or a mixer whose falling edges interpolate like its rising ones at every corner, is still needed, and any change of the ss delay has to be checked against the retiming window.

**A duty loop at the clock buffer pins removes only the mean of the pair spacing.** The loop is commit 7c7e62d, kept in the history and not in the tree. The open-loop spacing follows a pattern inside every quadrant, late at the quadrant boundaries and early in mid-quadrant, 12, 10 and 7.6 ps peak to peak at ss, tt and ff (data table, schematic, mismatch on, seed 1). A trim that centres code 0 grows it at ss to 16 ps for a PMOS current source on each port shaper, 15 ps for a PMOS stack in parallel with each shaper PMOS and 20 ps for an inverter on the mixer node (tables with a fixed trim voltage). The table holds each code for 2 cycles, so a loop that settles over nanoseconds cannot follow the pattern. Two loops were tried with the port shaper trim (schematic, mismatch on, seed 1):

1. 100 kΩ and 10 fF averages of clk and clkb, an amplifier of six input lines and three mirror lines a side integrating onto 240 fF, and a 4-fin PMOS from vdd to each port node (21 devices, 19 of them in the clock buffer). The ss data table read a pair spacing of −6.5 to +6.6 ps (median 3.36 ps), steps of 1.16 to 6.45 ps with one turn, code 0 at 149.0 ps instead of 141.1 ps and 271.8 µW instead of 243.1 µW. The spacing bench at ss read 53.0% duty. Started from `.ic` at 0.23 V, the integrator is pushed off while the bench clocks are still stopped (clk low and clkb high for 0.5 ns), and the spacing stays outside ±4 ps until 7.25 ns into the run. After a 21-code jump it is inside ±4 ps after 0.6 to 3.6 ns and within 1 ps of its final value after 5 to 7 ns.
2. The same loop made faster, with 120 or 80 fF and 50 kΩ averages. It follows the pattern in part, but the trim also moves the clk rising edge (0.4 ps for each ps of spacing at ss), so the table lost monotonicity (smallest step −2.96 and −5.21 ps) and its first codes, still settling from the start, read 16.6 and 20.6 ps.

An exploration deck with an ideal transconductor in place of the averages and amplifier, which is the fastest such a loop can be, still left −4.7 to +4.4 ps at ss and a step of −7.6 ps. The pair needs a mixer whose falling edges interpolate like its rising ones, or a clkb rising edge formed from a rising edge of its own.

**A duty loop that trims the port shapers moves the PI's steps.** The first loop above was tried again on the present PI, because it brings the d1 and e1 instants to the eye centre: the lane's model_sampling_offset read 0.0172 UI at tt and 0.0252 UI at ss, and 0.0259 UI at ss with the passives at 0.8 (schematic, the loop on the one-mixer PI with its old port loads). Its integrator needs a start near its settled value and a lead of 24 cycles before a table's first code, because it is kicked while the bench clocks are still stopped; with a lead of 2 cycles the ss data table ran over more than a turn (251.0 ps) and the model refused it. It was moved out of the PI for two reasons. Its trim sharpens the port edges at ff, which raised the largest ff step at codes 5 and 37 from 8.0 to 8.4 ps on the old port loads. With the new port loads it raised the glitch bench's clk_db and clk_eb period error at ss from 7.37 to 8.15 ps, over the 8 ps of the project's row, because the trimmed ports steepen the pair's pattern next to the quadrant boundaries.

**A duty loop on the clkb path centres the pair's mean but loses clkb periods at ff.** The loop was moved into the clock buffer. Its averages and amplifier are those of the first loop above, with the sense inputs swapped, and its integrator set the delay of a skew stage on the inb path (a 6-fin input NMOS in series with a 6-fin NMOS on the integrator, into 3 fF), while a matched stage with a fixed delay sat on the in path, so the clk edge and the PI's table and steps stayed where the mixer puts them. The integrator started at 0.34, 0.53 and 0.33 V at tt, ss and ff. The lane's model_sampling_offset read 0.0534, 0.0363 and 0.0277 UI at tt, ss and ff, 0.0628 UI at ss with doubled wire loads and 0.0107 UI at ss with the passives at 0.8, all within the specification's 0.1 UI, and the median clkb skew over the data table fell to −0.73, −0.25 and −0.60 ps. The worst table codes still read −9.5, −7.8 and −7.0 ps for clk_db and up to −11.3 ps for clk_eb at ss, because the pattern inside each quadrant spans 13 ps at ss and the integrator wanders by up to 0.1 V over a table as the duty follows it. The table's windows read the spacing at the first cycle after each code change, where the code has moved clk and not yet clkb, so their mean sits 2 to 3 ps below the median that the loop centres. The CI run of commit 28debdb (clean clone, empty HOME) failed on two rows that the loop broke. At ff the glitch bench lost 12.4 ps of a clk_eb period and 10.0 ps of a clk_db period against 8, because the integrator settles near 0.33 V at ff, where the skew stage's series NMOS has little overdrive and its delay follows every small move of dcc. At ss the lane counted one edge bit that differed from the held data (edge_word_errors), where the same lane without the loop counts none (signoff sim at commit f550c47). The loop is not in the tree, and the lane cost 5.37, 4.82 and 5.63 CPU seconds a bit with its 58 more devices in that run.

**A complement mixer with its own retiming spaces the pair at seed 1 but spreads with mismatch.** A second mixer takes the complement of each quadrant clock (ck180 where the first takes ck0, and so on), so that clkb's rising edge comes from its PMOS legs as clk's comes from the first mixer's. It has its own count, quadrant and port flops, which take the first mixer's retimed count half a period later on the second mixer's own clock, and the clock buffer keeps its cross-coupling, doubled, so each slicer clock edge lies between one mixer's rising edge and the other's falling edge. Each port shaper is four 3-fin lines, so that its drive mismatch averages over four draws. The attempt is commit 2453c8c, kept in the history and not in the tree, with 558 devices in each PI against 292 (1,878 devices in the lane against 1,346). Its tables (schematic, mismatch seed 1 for the data PI and 2 for the edge PI) gave a worst pair spacing of −2.76 and −1.40 ps at tt, −3.69 and −2.57 ps at ss and −2.89 and −1.71 ps at ff, largest steps of 5.85, 7.01 and 8.02 ps for the data PI (the ff step is 0.02 ps over the specification's 8 ps), and a duty of 49.1, 51.6 and 49.0% on the spacing bench. Over 10 mismatch seeds at ss the data pair's worst code spread from −5.55 to +3.00 ps, with a mean of −1.97 ps and a sigma of 3.29 ps, so three sigma reaches about ±10 ps (pairs study at commit 2453c8c, whose table is in the history). The same study of the one-mixer PI in the tree gives a mean of +29.91 ps and a sigma of 5.34 ps for the data pair, worst +37.41 ps (`make pairs` at commit c37e374, `doc/studies/pairs_ss.md`). The two mixers, their shapers and their flops each draw their own mismatch, and nothing aligns the two rising edges once they leave their mixers. The glitch run of the fourth sizing (commit ea80f43, the same retiming) gave 2.68 ps at ff and 3.48 ps at tt with no lost or extra clk_db and clk_eb pulse, but at ss it slipped the divider at the 16-code jump from 31 to 47 (7 clk_d edges in a clk_word period at 26.4 ns), because both mixer outputs fell together once and the doubled cross-coupling held clk_d high, so clk_d lost two pulses and clk_db one. The data PI also captures 215 to 226 ps after the clk_d edge there instead of from 234 ps, because the buffer delay is longer, which cuts the data code's setup at ss from 54.5 to 37.4 ps (pi_code_window). The demultiplexer bench at ss with clk and clkb at 57% duty and their rising edges half a period apart, the duty of the first complement-mixer attempt, gave a retime hold of 28.9 ps against 47.2 ps at 50% (`python3 -m rowlock.demux --corner ss --margins --clock-duty 0.57`, schematic), under the 30 ps target, while the doubled cross-coupling holds the duty within 49 to 52%, where the hold is 34.98 ps or more (54% duty). The slicer's internal nodes still reset to within 0.02% of vdd before each rising edge at ss from 46 to 62% duty. The design is not taken into the tree: its spread over mismatch misses ±4 ps, it adds 532 devices to a lane already over its CPU budget, and it slipped the divider at ss.

**The two-mixer PI is built, and one locked pair still misses at ss.** The complement-mixer design above was taken up again on the present shaper loads (a 17.5 fF capacitor and a 170-fin gate pair on each port) and mixer capacitors (360 gate fins a side), each shaper built from four 3-fin lines. Its first tables, with the clock buffer's cross-coupling at one fin, gave a worst pair spacing of −2.30, −3.42 and −2.75 ps for the data PI (seed 1) and +2.16, +6.57 and +1.37 ps for the edge PI (seed 2) at tt, ss and ff, and largest steps of 5.88, 6.03 and 7.08 ps (`python3 -m rowlock.pi table` at commit 13c5a61, schematic). The edge PI at ss misses ±4 ps through its own mismatch sample: its median spacing is +3.9 ps, and its codes reach 2.7 ps above that median. The pattern over the codes without mismatch is itself 4.5 ps peak to peak at ss, so the buffer's coupling was chosen next.

**The clock buffer's coupling sets the pattern of the pair over the codes.** With equal strength each slicer clock edge falls midway between one mixer's rising edge and the other's falling edge. The falling edges of the two mixers carry a code pattern opposite to that of the rising edges, so stronger coupling flattens the pair. At ss without mismatch the data PI's pair spacing spans 4.64 ps peak to peak with no coupling at the first stage, 4.52 ps with one fin and 2.52 ps with two fins, as strong as the first stage (data table with `--mismatch 0`, scratch copies of commit 13c5a61, schematic). Over mismatch seeds 1 to 8 at ss the distance between each seed's most positive and most negative code averaged 5.31 ps with one fin and 3.39 ps with two, the most positive code reached +5.57 and +5.18 ps and the most negative −6.44 and −4.57 ps, while the seed medians moved by less than 1 ps (contribution study's all-groups row on both copies, stopped after 8 seeds). Two fins are kept. The doubled coupling held clk_d high in the attempt above when both mixer outputs fell together at a 16-code jump, and the divider slipped there, which the next entry removes. With two fins and the port select capacitors, the tables give −2.53, −3.52 and −2.41 ps for the data pair and +1.74, +5.59 and +1.24 ps for the edge pair at tt, ss and ff, and largest steps of 5.95, 5.74 and 6.98 ps (blocks bench at commit 1d99b98, schematic). The edge pair at ss stays open. The contribution study (`make contributions`) shows where its spread arises, and a per-lane centring of the median is the planned fix.

**The divider slipped when the two mixers disagreed after a jump.** A jump of 16 codes moves the first mixer's legs at once onto a port whose input changes only at the next falling edge, so the mixer loses a pulse, and the second mixer follows half a period later. For about a period clk_d and clk_db both sat high at 0.58 V while the buffer's coupling fought both drivers, and the divider, clocked by both, counted 6 clk_d edges in a clk_word period (glitch bench at ss, jump from code 15 to 31). The one-mixer PI lost a pulse on the same jump in a table deck but never left clk and clkb apart. The divider now takes its own clock pair from clk_d through two 2-fin inverters, whose input is the only load that it puts on clk_d, and clk_db no longer reaches it. The glitch bench at ss then held 8 clk_d edges in every word.

**A dummy load on clk_db stalled the ff lane.** To keep the pair's loads equal, the divider first put an inverter, and then a gate pair, on clk_db in place of its old clock pins. Both ff offset runs stopped at 7.0 ns with a timestep too small at the 2 ps step on a clk_e edge, and ran again at 1 ps, where the same deck without the dummy ran through. Probes of the edge PI there showed the second mixer's port select porti_b 0.22 V below ground: porti_b floats while its latch is shut and sits on the gates of the 2-fin pass gates that carry ck0, whose swing it followed through their gate capacitance. A 1 fF capacitor on each port select node (porti_b and portq_b of both mixers) holds the bounce within 0.08 V, and the deck with the dummy then ran past 7.1 ns at 2 ps. The dummy was dropped anyway, because the divider's input pair now puts the same 4 gate fins on clk_d as the PI bench's divider stand-in.

**No state holds a two-mixer PI stopped while its reference clocks run.** The restart case from a stopped PI first set both port latches of every mixer of both PIs to mid-rail by `.ic`, so both quadrant selects conduct and each shaper input sits near mid-rail. With the clear held off, porti and portq left mid-rail within 1 to 4 ps and the port selects reached the rails within 0.5 ns at tt, ss and ff, and clk_d rose six times in the first 2 ns. Setting ini, inq, the shaper and mixer nodes and both mixers' clocks to mid-rail as well, with the clocks running from the start, still let clk_d run from 0.3 ns (scratch deck, schematic). The port latch output is driven whenever its clock is low, and a mid-rail state is an unstable balance of the whole loop that the quadrant clocks' ripple breaks. The glitch bench keeps the case as a restart from that state with the clear held off and prints how long the PI takes to run again (0.80 to 0.86 words), while the clear is run at three phases of a running lane.

**The glitch bench with every mid-quadrant step cost 26 to 34 CPU-minutes a corner.** Walking codes 4 to 6 and 33 to 38 by every step of one and two codes took 24 words and three jumps after the 20 boundary words, and each of the three clears and the stopped state ran as its own deck of over 6 words (runs of an earlier version of this bench, outside CI). Its ss run also read 10.78 ps on clk_db, a period that ended 6.2 cycles into the jump word from 15 to 31, after the 6 excluded cycles, because a jump across a boundary loses pulses in both mixers. The bench now walks by +2, −2, +1 and −1 from codes 5 and 37 only, puts the walks between the boundary groups in code order, leaves out the whole of every jump word, and runs the three clears in one deck with 3 words between them. It then cost 18.7, 17.0 and 20.8 CPU-minutes at tt, ss and ff, still over its 13 (signoff/pending). The third cut drives the quadrant clocks of every glitch deck from behavioural sources with the PULSE trapezoid, as the PI table already does, because ngspice cut the step after each of the PULSE corners. Over the first 15 ns of the tt run at a 4 ps step, the clk_d, clk_db, clk_e, clk_eb and code clock edges lie within 1.2 ps of a 2 ps run with PULSE sources with either kind of source (periods within 0.93 ps), and the run took 118.8 CPU seconds against 161.7. The whole bench then cost 12.5, 11.6 and 13.0 CPU-minutes at tt, ss and ff, and 11.4 at ss with doubled wire loads (`signoff sim` at one corner each at commit 3844cc3, four runs at once on this 8-core machine, user time of the whole command), with the same rows met as before the cut. In the CI run of commit 7efa64f, beside the other benches, it cost 13.59, 13.02 and 14.39 CPU-minutes, so the line was missed by up to 1.4 CPU-minutes there; the clean-clone CI run of commit fd6a179, with the same benches, gave 11.75, 11.32 and 12.56, within it.

**A delay-locked half period spreads with mismatch at ff.** A clkb rising edge taken from clk's own rising edge, through a line locked to one period and tapped at its middle, would not depend on the mixer's duty or on the code. A test of the line alone was run first, with an ideal supply standing in for the loop (32 inverters of one slvt fin on that supply, a 4:1 restoring inverter at each tap, mismatch on, seeds 1 to 10, an exploration deck outside the tree, schematic). One period needs the line supply at 0.60 V at ss, 0.45 V at tt and 0.39 V at ff, because the inverters are 2.1 times faster at ff, and a longer line no longer fits one period at ss. The middle tap then lay +0.3 to +2.6 ps from half the line at ss, +0.8 to +3.9 ps at tt and +0.8 to +5.7 ps at ff (means +1.2, +1.8 and +2.3 ps, sigma about 0.6, 1.0 and 1.6 ps), before a phase detector, the loop, an edge combiner and the clock buffer add their own error. At 0.39 V the inverters have little overdrive, so each device's 8 mV moves its delay most at ff. The line, its phase detector and loop and an edge combiner would add about 150 devices to each PI, and the loop would have to settle within the lane's first 3 ns. The design was not built.

**The PI codes arrived on the PI's own capture edge.** pid and pie leave the logic on the falling edge of clk_word, which at ss falls about 125 ps after a clk_d rising edge, so with a flop's clock-to-output and 40 to 100 ps of the logic's clock tree a code reached the PI's retiming flops 240 to 290 ps after that edge, on top of the next capture. The crossed-corner misses of the old glitch run (11.1 and 11.4 ps) came from this path. The code register now takes both codes on the rising edge of clk_word, half a word after the logic launches them, so the path into each PI is local and fixed. In the glitch run through the real divider and the register (schematic, mismatch on, seed 1), the codes reach the retiming flops 113 to 130, 160 to 182 and 83 to 96 ps after the clk_d rising edge at tt, ss and ff, while the data PI captures 234 to 247 ps and the edge PI 43 to 57 ps after it. The tightest distances are 54.5 ps before the data PI's capture at ss and 29.0 ps after the edge PI's capture at ff.

**With doubled wire loads the data codes still meet the data PI's capture at ss.** In the glitch run at ss with wscale = 2, clk_word rises 161 ps after the clk_d rising edge, the register adds 46 ps, and the fold selects bring the count to the retiming flops 206 to 233 ps after that edge, while the data PI captures 230 to 239 ps after it. From the jump to code 31 on, the data PI lost about one period in each word and stopped after the step from 33 to 31 (clk_d ends at 25.5 ns of 45.3), so the run gives no figure. The window cannot be met by one fixed delay for both codes: over ff, tt, ss and ss with doubled loads the arrival spreads from 83 to 233 ps, the edge PI captures 43 to 57 ps after the clk_d edge, and the data PI 230 to 247 ps. The data code needs a path about 30 ps shorter at ss with doubled loads, for example its slave pass gates clocked from the divider's own complement of clk_word, while the edge code keeps the present path or a later one, because at ff it lands 29 ps after the edge PI's capture.

**Taking the data slaves ahead of clk_word did not clear the window either.** A second register clocked the slaves of its data half from the divider's own complement of clk_word (one inverter ahead of it) and from clk_word itself, while its masters and the whole edge half stayed on the local two-inverter buffer, so the data code moved two stages ahead of the edge code. The 12 extra gate fins on each divider node moved clk_word about 10 ps later, so a 4-fin feedback_word driver, a 4-fin local buffer and a faster flop (2-fin master inverter, 3-fin output stage) were added. The data code then reached the retiming flops 144 to 166 ps after the clk_d rising edge at ss (160 to 182 before) and 75 to 87 ps at ff, and the glitch run gave 5.08 and 2.69 ps there, but at ss with wscale = 2 it still arrived 187 to 213 ps after that edge against the data PI's capture from 229 ps, and clk_word gave 21 of 22 word edges (glitch runs, schematic, mismatch on, seed 1). The change moved the divider that every block shares and was not run in the lane, at tt or with the passives at 1.2, and it did not close the miss, so it was not kept. Clocking the data slaves from the word stage's own flop, or from one divider stage earlier, is not tried yet.

**The blocks bench without the glitch run costs 6 to 10 CPU-minutes a corner, and the figure follows the machine's load.** At commit 4b81cfb it cost 9.56 CPU-minutes at tt and 6.48 at ss with two workers, and 6.46 at tt beside another bench run, with the same time points each time. In the 9.56 run the two PI tables took 211 and 215 s, the 20 slicer samples 6 to 8 s each, the trim 20 s, the sampling delay 16 s, the resolve run 8 s, the noise run 5 s and the model rows about 25 CPU seconds. Two cuts are kept. The PI table's four clocks are now behavioural sources with the PULSE trapezoid, because ngspice cut the step to a tenth after each of the eight corners a period, which took a quarter of the table's 11,922 time points, and a table now has 8,949. Against a table at a 2 ps step with PULSE sources (tt), the data and edge tables spread by 0.35 and 0.45 ps a code instead of 0.50 and 0.58 ps, and their common offset grows from 0.38 and 0.35 ps to 0.52 and 0.50 ps. OpenBLAS runs one thread, and the model rows and plots take 15.4 CPU seconds instead of 24.9 for the same rows. The bench then cost 5.84 CPU-minutes at tt beside the old bench's 6.46, 5.69 at ss and 6.85 at ff (commit 6f20b82, schematic and model). Five cuts were measured and not kept. At a 1.5 ps step the slicer samples kept their code and residual at tt and ss except one sample a corner, one search step apart, but at ff 17 of 20 samples stopped with a singular matrix at a precharge device's internal drain node, also at 1.25 ps and with gear, xmu or rshunt. A one-cycle table hold with tracked arrivals moved the tt table by 1.1 to 1.4 ps at codes 16, 32 and 48 and the clkb spacing by 7.0 ps at code 44. Table steps of 8 ps, and of 5 ps without breakpoints, moved codes by up to 1.65 ps. Code bits without breakpoints saved 3% of the time points and moved the code-0 clkb spacing by 0.4 ps. Looser tolerances saved 4% of the Newton iterations. Slicer copies in one deck save nothing, because a slicer deck costs about 2 ms a time point for each instance it holds.

**The PI tables at ff held the step row only within their own error.** With behavioural clocks in place of PULSE sources, the CI run of commit 672fe54 read the largest steps at ff as 8.002 ps for the data PI and 8.098 ps for the edge PI, against 8, where the CI run of commit bb9dfc0 had read 7.614 and 7.684 ps with PULSE clocks. Both tables run at a 4 ps step. The same tables at a 2 ps step with PULSE clocks read 7.970 and 8.003 ps (scratch runs of pi.delay_table at ff, seeds 1 and 2, schematic), so the PULSE table at 4 ps read the largest step 0.36 ps low, and the edge PI misses the row at ff in the finest run. The largest steps lay in the first half of the even quadrants, and the entry on the mid-quadrant ff steps describes the fix.

**The ff steps peaked mid-quadrant, where the mixer crossed with the late port.** At commit a0e72bd the largest ff steps of the blocks bench's tables were 8.00 ps from code 5 to 6 and from 37 to 38 (data PI, seed 1) and 8.10 ps from 5 to 6 (edge PI, seed 2), while the steps at the quadrant boundaries were 1.2 to 1.8 ps. The port shapers' 35 fF capacitor shrinks with cscale at ff, so their falling edges took 25 ps there against 40 ps at tt and 64 ps at ss, and the early port had finished before the late one began. At code 5 the mixer crossed mid-rail 4.3 ps before the late port's crossing and at code 6 4.6 ps after it, so one leg moved the crossing by 9.5 ps. Each shaper load is now a 17.5 fF capacitor and a 170-fin gate pair, about 35 fF at every corner, and the mixer carries 360 gate fins a side instead of 300 (296 devices a PI). Without the duty loop the tables gave largest steps of 6.79 and 6.28 ps at tt, 6.57 and 6.14 ps at ss and 6.97 and 7.08 ps at ff (data and edge), and the glitch bench 3.15 and 3.43 ps at ff and 5.28 and 7.37 ps at ss (commit 4a6f764, schematic). Eleven sizings were tried at ff, data seed 1:

| Shaper load | Mixer fins a side | Largest ff step (ps) | Other result |
|---|---|---|---|
| 17.5 fF and 170-fin gate pair | 300 | 7.45 | 358 µW |
| 35 fF | 360 | 7.38 | |
| 17.5 fF and 170-fin gate pair (kept) | 360 | 6.97, edge 7.08 | |
| 350-fin gate pair | 300 | 7.09 | 390 µW |
| 10 fF and 240-fin gate pair | 360 | 6.86 | |
| 17.5 fF and 170-fin gate pair | 400 | 6.61, edge 6.61 | the data PI stopped at ss after the spacing bench's jump from code 42 to 63 |
| 35 fF | 440 | 7.14 | the step from code 3 to 4 grows |
| 35 fF | 400 | 6.96, edge 6.95 | ss data pair spacing +39.7 ps |
| 10 fF and 240-fin gate pair | 400 | 6.59 | ss glitch clk_db period error 7.82 ps |
| 17.5 fF and 170-fin gate pair | 380 | 6.95 | |
| 25 fF and 100-fin gate pair | 400 | 7.01 | |

Gate capacitors of slvt, lvt and rvt all scale by about 0.88 at ss and 1.2 at ff, so the flavour does not help.

**A bench load of bare gates stalled the ff lane's PRBS run.** In the CI runs of commits 672fe54, c68ac3e and 4667757 the ff PRBS run stopped at 2.98 ns with a step of 2.5e-24 s and "trouble with node pie0", and ran again at 1 ps, so the ff lane cost 7.41, 6.46 and 6.26 CPU seconds a bit. The node in that line was not the cause. A copy of the PRBS deck cut to 4 ns stopped at the same instant, and just before it the log held five "singular matrix" warnings at the internal drain node of a bench load. That load stood for the D pin of the second capture flop on dword3 as two kit devices with drain, source and bulk on one rail, and it came in with the keeperless register. The same deck ran past that instant at 2 ps without the sixteen such loads, and also with the kit flop's clocked input stage in their place. The second flop now carries that stage, which the first flop's stand-in already holds, with its master open while clk_word is high and its clocks taken from ideal copies of clk_word and its complement, because its clock pins sit behind the logic's clock tree. On the pin bench the bare gates drew 0.181 fC on every D edge at tt, where the kit flop draws 0.184 fC with its master closed and 0.217 fC with it open, and the stage matches the kit within 0.2%. The ff lane then ran at the 2 ps step throughout, at 4.54 CPU seconds a bit, with 4.92 at tt and 4.40 at ss (commit b1d972c, schematic, a shared 8-core machine outside CI), and its figures at tt and ss equal those of the CI run of commit c68ac3e.

**The planted CTLE fault no longer failed the lock row.** With the CTLE loads at 50 ohm the model's worst lock at ss was 2,608 UI in the release run of commit f371fa1, but it is 1,712 UI on the trees of commits 4b81cfb and 6f20b82, and 704 and 864 UI at tt and ff, under the 2,000 UI of the row, so the fault would have passed had it run. Its cause in the model since that run is not found yet. The same fault still closes the eye at ss (19.9 mV), and the model's recovery after a 1 µs idle takes 992 UI against 256, its timing margin is −0.483 UI and its jitter tolerance 0 (blocks bench at ss, commit 6f20b82), so the fault now names the idle recovery row, which a blocks run at each corner reads, and runs in CI with the slicer fault.

**The code register's data half took its codes inside the data PI's capture with doubled wire loads.** Both halves of the register ran on clk_word, three ripple stages after clk_d, which would also carry the logic's clock root. At ss with every wire load doubled clk_word rose 161 ps after clk_d, the data codes reached the data PI's retiming flops 206 to 233 ps after the clk_d rising edge, on its capture at 230 to 239 ps, and the data PI lost a period a word and stopped. Once the PI stops clk_word stops too, and the register had no reset. Each half now has its own clock. A flop in the divider retimes the word stage on the next clk_d rising edge and clocks the data half, and a tap on the ripple path, two delay stages after the word stage, clocks the edge half. clk_word has a driver of its own for the logic's clock root, which the lane and glitch benches load with the route and root buffer that the flow reports and with the 1:2 stage's capture pins, and the register clears to code 0 while the logic's reset is low. The flops lost their keepers, since a closed latch holds its node for 1 ns, which saves 72 devices. Without the two delay stages the edge codes reached the edge PI's retiming flops 79 ps after the clk_d edge at ff, 23.7 ps after its capture, under the 25 ps that the margin rows ask for. With them, the glitch bench gives these margins (schematic, mismatch on, the circuits of commit de5c4bd):

| Corner | Data code setup (ps) | Data code hold (ps) | Edge code setup (ps) | Edge code hold (ps) | Worst period error, clk_d and clk_e (ps) | Worst period error, clk_db and clk_eb (ps) |
|---|---|---|---|---|---|---|
| tt | 183.7 | 49.3 | 169.3 | 66.6 | 3.80 | 4.19 |
| ss | 156.6 | 69.2 | 110.8 | 120.8 | 5.03 | 6.06 |
| ff | 200.5 | 36.0 | 206.1 | 32.2 | 2.56 | 3.16 |
| ss, wscale = 2 | 127.2 | 93.5 | 49.9 | 177.9 | 7.21 | 7.96 |

**The glitch bench's launch sources drifted off the word grid.** With the kit's flops and buffers taken out of the glitch run, the first version drove the register inputs from PWL sources timed from the anchor and the ideal delay of each code step. A 16-code jump between boundaries stretched its word by 309 ps at ss against the 62.5 ps of the ideal delay (clk_d periods of 450 and 356 ps inside the excluded window), so after three jumps the sources moved 740 ps early, and pid changed 127 ps after the data half's clock edge instead of about 850 ps. The codes now leave digital shift registers (XSPICE flops preset to each word's bits) that shift on the simulated clk_word's falling edges, through buffers that wait each tap's launch delay from one kit-flop run at the corner. The register's input margins are 798 to 1,156 ps at ss again.

**The glitch run cost more than its budget.** Through the divider, the code register and twelve kit flops on two buffer trees at a 2 ps step, the glitch run took 24.5 CPU-minutes at ss and about 20 in the blocks bench of the CI run of commit bb9dfc0. Taking the kit cells out (launch sources timed from one kit-flop run), the PI decks' 4 ps step, which the kit cells had stalled, and one lead word instead of three brought it to 12.5 CPU-minutes at tt with the keeper register. The keeperless register brought it to 8.65, 8.73 and 9.62 CPU-minutes at tt, ss and ff (`python3 -m rowlock.glitch` with the circuits of commit de5c4bd, this 8-core machine with five to eight other simulations running).

**The first code register inverted every code.** Its pass devices were written with the data on the gate and the clock on the source, so the latches passed the clock rather than the data, and the register held code 48 where the logic had launched 15. The glitch run caught it with its check of the register's contents before every clk_word edge. The pass gates now take ck and ckb on their gates.

**The glitch run stalled at the PI decks' 4 ps step.** With the kit's flip-flops and buffers, the divider and the register in one deck, ngspice stalled 46 ps into the start at ff at 4 ps, and at ff with the passives at 1.2 it stalled at 2 ps 14.5 ns into the run. The run now uses 2 ps, as the lane does, and repeats a stalled run at 1 ps, keeping the stalled log beside it.

**The first hand-written PI stalled or skipped codes.** A binary comparison tree of one-fin pass gates that swapped the port nodes with code4 (280 devices) left the port nodes swinging 0.19 to 0.43 V, and the clock stopped. With stronger shaping the legs four selects deep saw a smaller swing than those one deep, and the depth changed with the code. A row and column tree of fixed depth replaced it.

**An ideal mixer capacitor suited no corner.** Without mismatch, ff needed about 60 fF on the mixer node to lose its S-shaped steps, and ss stopped toggling above 40 to 45 fF, because an ideal capacitor shrinks with cscale at ff while the devices speed up. The mixer node is loaded with gate capacitance instead, which follows the devices (largest steps 4.7, 5.6 and 6.3 ps at ss, tt and ff in the first table runs of that mixer).

**Swapping the port nodes at a quadrant boundary lost pulses.** The swap and the tree re-routed every leg 20 to 30 ps apart while the ports were mid-edge, so the glitch run lost pulses even without bit skew (264 ps at ss). The code is now folded for the odd quadrants before the retiming flops, so the legs stand still when code4 and the count flip together.

**Three legs waiting on one row port slowed it.** At a boundary the three legs that wait for the port to settle all sat on one row port, which moved its first edge 3.3 ps and gave 93 ps in the glitch run at ss. They are spread over three row ports now.

**The one-mixer PI misses the clock buffer's duty target.** The hand-written PI makes clk and clkb from one mixer through a phase splitter, so the rising edge of clk comes from the mixer's PMOS legs and that of clkb from its NMOS legs. Duty on settled cycles is 53.0, 61.2 and 48.3% at tt, ss and ff (spacing bench, mismatch on) against 50 ± 1%, and moves with the code. A self-biased AC-coupled duty corrector at the restoring inverter made it worse (55.9, 70.9 and 58.1%). A complement mixer fed from the other polarity of each quadrant input (436 devices, 554 µW at tt) brought the clk to clkb rising spacing to 122 to 128 ps at ss, but the clk falling edge still came from the NMOS legs, duty stayed at 51.3, 57.1 and 48.8%, and the glitch run lost whole pulses at ff on the 31 to 32 boundary with 20 ps of bit skew (126 ps), because with shared selects the legs switch only half a period before the complement's own rising edge. The one-mixer PI is kept, and the model and the lane take the measured clkb skew into the sampling instants of the d1 and e1 slicers.

**The PI table bench applied codes at a drifting phase.** It changed the code on a fixed ck0 grid while the PI delay grew by a code each step, so over the table the code change swept past the PI's own capture edge. Where the flops captured within 20 to 60 ps of the change they took a count half old and half new, and at ss with doubled wire loads the table lost a pulse at the 39 to 40 step. Each table code now arrives half a period after the clk edge, as the logic delivers it.

**The spacing bench counted settling cycles.** After its 21-code jumps the first cycles still moved, which read as 75% duty at ss. Each code is held 8 cycles now and the first 5 are left out.

**The first word-load stand-in drew 21% less charge on its D pin.** The clock inverter and the master's input pair alone matched the CK pin, but with the clock low the master's clocked devices were missing, so its inner nodes never swung. Adding them and the second clock inverter brings both pins within 0.4% of the whole kit flop at tt, ss and ff.

**The first hand-written demultiplexer's retime window was lopsided.** With two input inverters per stream (168 devices) the ss window gave 58.5 ps of hold and 41.7 ps of setup. One inverter balances it to 47.2 and 52.2 ps (demux bench, mismatch on).

**The blocks bench lost a figure.** A worker thread's progress line was written into the middle of the line that printed `slicer_resolve_ps`, so the figure could not be read. Each thread's lines are now written whole.

**A threshold search reads a slicer's memory.** The slicer keeps about 0.5 mV of memory of its last decision at ss, so a ramp and a successive-approximation search read thresholds up to 0.74 mV apart on three of the 20 samples (worst residual and offset sigma unchanged). The search treats a code tested twice by its last decision, as the old sweep did.

**The trim range is short with doubled wire loads.** In the slicer of commit ef017fb each trim capacitor sits on an integrating node with an NMOS switch at its bottom plate. Doubling every wire load shrinks the trim LSB from 10.24, 11.13 and 8.80 mV to 6.59, 6.81 and 5.82 mV at tt, ss and ff. The 4-bit range then covers 2.67, 2.78 and 2.33 sigma of the combined CTLE and slicer offset (17.3, 17.1 and 17.5 mV) against the 3.5 it was sized for, and 0.6, 0.4 and 1.9% of 1,000 drawn lanes end in cal_timeout (schematic LSB and sigmas, model draws, `python3 -m rowlock.offsets blocks --corner C --slicers --wscale 2` at commit ef017fb). A larger or smaller unit cannot fix this alone, because the LSB at ss with the locked loads is 1.91 times the LSB at ff with doubled loads, while 8.7 to 16 mV allows 1.84. Doubling one wire group at a time at tt showed where the loss arises. With the bottom nets doubled the LSB fell to 6.72 mV, with intp and intn doubled to 9.94 mV, and with the tail, the latch nodes or the remaining nets doubled it moved by 0.03 mV at most. The bottom-plate wire sits in series with an off cell, so it takes most of the step away.

Each trim cell now has a PMOS switch between its integrating node and its capacitor, so the cell's own wire adds to the capacitance it switches. The unit is 0.04 fF with one fin. Seven unit cells are held on at each node, so one unit switches a fixed share of the node capacitance, and that share changes little with corner or wire load. The PMOS half-step switch takes trimh directly, so the half-step inverter and the wire load of its output net have gone, and the slicer has 51 devices instead of 49. The figures below are from `python3 -m rowlock.offsets blocks --corner C --slicers`, with and without `--wscale 2`, on the circuit of commit f498cfa (schematic, with cal_timeout from model draws of 1,000 lanes). The LSB and trim_range_sigma of commit ef017fb are given for comparison.

| Corner | wscale | LSB (mV) | trim_range_sigma | model_cal_timeout_fraction | Residual (mV) | Noise (mV) | Slicer sigma (mV) | Combined sigma (mV) | LSB at ef017fb (mV) | trim_range_sigma at ef017fb |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 11.68 | 4.68 | 0 | 5.57 | 1.31 | 14.05 | 17.49 | 10.24 | 4.12 |
| ss | 1 | 12.30 | 5.02 | 0 | 5.55 | 1.74 | 14.45 | 17.15 | 11.13 | 4.50 |
| ff | 1 | 10.54 | 4.14 | 0 | 4.81 | 1.11 | 13.89 | 17.83 | 8.80 | 3.52 |
| tt | 2 | 13.16 | 5.30 | 0 | 6.49 | 1.18 | 13.92 | 17.38 | 6.59 | 2.67 |
| ss | 2 | 11.50 | 4.43 | 0 | 4.41 | 1.55 | 15.64 | 18.16 | 6.81 | 2.78 |
| ff | 2 | 12.08 | 4.76 | 0 | 5.75 | 0.96 | 13.81 | 17.77 | 5.82 | 2.33 |

The ladders (`rowlock.slicer.trim` on the same circuit, with the header's wscale set as `rowlock.offsets.scaled_wires` sets it) are monotonic at all six conditions, with steps of 9.29 to 14.12 mV and a half step of 0.50 to 0.52 LSB. The ss resolve time is 47.8 ps, the power 30.1 µW and the input capacitance 0.38 fF (`python3 -m rowlock.slicer resolve --corner ss` at commit f498cfa, schematic), against 46.2 ps, 28.3 µW and 0.35 fF from `rowlock.slicer.resolve` on the circuit of commit ef017fb. With doubled wire loads the ss resolve time is 57.6 ps against 52.0 ps, and the 4-fin precharge leaves intp and intn 9 and 12 mV short of vdd at the clock edge. That is why the LSB at ss falls with doubled loads while it rises at tt and ff, and why the ss ladder's steps spread from 10.11 to 14.12 mV there. With 6 precharge fins the nodes reached vdd and the ss LSB with doubled loads was 13.65 mV (7 units of 0.06 fF), but the precharge and its clock load were left as they are.

The larger steps cost the far-end condition. On the kept trim the ss ladder's largest step is 13.81 mV, so the calibration rule leaves up to 9.30 mV with the decision noise, and a far end must stay within 0.92 mV during calibration to keep the residual within 10 mV, against 1.97 mV with the old trim (`make far-end` at commit 86b235e, schematic). More held-on units would shrink the steps at the cost of resolve time (8 units gave 10.09 to 12.51 mV and 48.77 ps in the runs below), and were not tried against the far-end condition.

Eleven kinds of trim were tried before the kept one, each on the circuit of commit ef017fb with the trim cells replaced, at tt, ss and ff with wscale 1 and 2. The LSB comes from the ends of the trim ladder (`rowlock.slicer.trim_lsb`, as in `python3 -m rowlock.slicer trim`), the steps from the whole ladder (`rowlock.slicer.trim`) and the resolve time from `rowlock.slicer.resolve` at ss with wscale 1, all on the schematic, with the header's wscale set as `rowlock.offsets.scaled_wires` sets it. The LSB column gives the smallest and largest of the six.

| Trim cells | LSB (mV) | ss resolve (ps) | Outcome |
|---|---|---|---|
| Capacitor on the node, NMOS switch at the bottom plate, 0.32 fF unit with 0.5, 2 or 4 fins a unit | 5.00 to 9.28, 5.91 to 11.42, 5.36 to 10.38 | not run | the LSB still falls by 25 to 44% with doubled loads |
| The same with 0.40, 0.48 or 0.64 fF and one fin a unit | 7.22 to 12.73, 8.50 to 13.90, 8.55 to 16.56 | 48.67, 50.95, not run | below 8.7 mV with doubled loads, and over 50 ps or 16 mV for the larger units |
| The same with 0.48 fF and 0.5 or 2 fins a unit | 6.01 to 12.07, 8.695 to 14.67 | not run, 52.22 | below 8.7 mV, and over 50 ps with 2 fins |
| PMOS switch first, 0.04, 0.08, 0.16 or 0.32 fF with one fin a unit | 15.23 to 20.70, 16.27 to 21.17, 18.06 to 22.08, 20.86 to 24.01 | 41.71 at 0.08 fF, 46.03 at 0.32 fF | over 16 mV at most conditions, because each on cell adds its own wire to the node |
| The same with 0.16 or 0.32 fF and two fins a unit | 18.77 to 22.81, 21.34 to 24.74 | not run | over 16 mV |
| The same with lvt, rvt or sram switches, 0.08 fF | 15.62 to 19.77, 14.70 to 18.40, 13.97 to 17.09 | not run | over 16 mV (0.32 fF gave 15.01 to 22.88) |
| NMOS switch first, 0.32 fF, one fin a unit | 10.42 to 10.98 | 45.01 | the cell joins only once its node has fallen by a threshold, and the ladder's steps run from 0.38 to 14.46 mV (1.30 mV from code −1 to 0 at tt) |
| The same with 8 units held on at each node, 0.32 or 0.64 fF (tt and ss, wscale 1) | 5.73 to 6.50, 1.54 to 5.95 | not run | below 8.7 mV, and not monotonic at ss with 0.64 fF |
| NMOS varactors, gate on the node and drain and source on the code, 2, 4 or 6 fins a unit | 5.65 to 7.93, 7.93 to 10.20, 8.95 to 11.25 | not run, 39.95, 43.68 | below 8.7 mV, and not monotonic at ss with 6 fins (a step of −5.72 mV) |
| PMOS switch first with a fixed 1.5, 2 or 2.5 fF capacitor on each node and a 0.08, 0.12 or 0.16 fF unit (nine sizes), and 3 fF with 0.08 fF | 11.56 to 14.66 at best (0.08 and 2 fF) | 50.23 for that one, and 51.76, 52.24 and 54.17 for three others | over 50 ps |
| Capacitor first on one node and PMOS switch first on the other in every weight, 0.32 and 0.04 fF (or 0.48 and 0.04 fF) | 11.68 to 14.05 (12.60 to 15.58) | 44.00 (48.39) | the offset at code 0 moves from −2.16 to −5.48 mV with the wire load, and the half step is 0.44 to 0.48 LSB at the locked loads but 0.29 to 0.30 LSB with doubled loads |
| PMOS switch first with 5 to 12 units held on at each node, 0.04 to 0.16 fF (19 sizes, and two with 3 or 14 fins for 7 held-on units) | 10.54 to 13.12 with 7 units of 0.04 fF (kept), 11.01 to 13.88 with 6, 10.09 to 12.51 with 8, 11.04 to 13.39 with 7 units of 0.08 fF, down to 3.34 at ss with 12 units of 0.16 fF | 47.79 (kept), 46.80, 48.77, 49.44, 57.94 | 7 units of 0.04 fF centre the LSB in 8.7 to 16 mV, and for that centre the 0.04 fF unit costs the least resolve time (48.21, 48.63 and 49.44 ps with 0.05, 0.06 and 0.08 fF) |

**The small-tail fault crashed the blocks bench on the switch-first trim.** The slicer benches start from zero with uic, so each slicer clock rises once at power-up, before the clock source's first edge and before any precharge. With the planted 6-fin tail and the heavier trim load at ss, that power-up decision stayed undecided (outp 0.499 V, outn 0.530 V), the trim ladder stopped with an error, and signoff counted the fault as not caught (CI run of commit 5de6cef). No figure ever read that edge, because every search counts only the edges after its start. The benches now leave it out before they check that every decision is made, and the faulted blocks bench at ss runs to its end with a resolve time of 67.25 ps against 60 (`python3 -m rowlock.blocks --corner ss` on a copy of commit 6b5d030 with the patch applied, schematic).

## Logic

**The loop update did not fit half a word.** With the vote and the phase update on the rising edge of clk_word after the word's newer half arrived on the falling edge, the path from the 1:2 stage through the vote, the integral and the clamp needed about 2 ns at the slow corner against the 0.99 ns half cycle (OpenSTA on the mapped netlist, ideal clocks, no wires). Edges 0 to 7 are now summed and registered on the rising edge, edges 8 to 15 are summed after it, and the vote picks one of three loop outcomes (vote -1, 0 and +1) computed a word earlier. The phase, the integral, pid and pie all update on the falling edge, with the same latency as before.

**The loop update missed the word in the first flow run.** The stock flow maps adders onto the kit's half and full adders before ABC, so the loop's additions and constant steps became ripple chains that ABC cannot restructure. The path from the falling-edge `tracking` flop through the integral step, the phase sum and the edge code to pie[5] missed the word by 47 ps at the slow corner with the 5% derate, after the repair that follows the clock tree (the flow of commit fe314c1). The flow now leaves adders to ABC, which maps the logic to 2,480 cells and 329.2 µm² instead of 2,136 and 286.1, and the worst setup path at the slow corner now has 56 ps of slack (signoff sim at commit ec2044b).

**The routed design lost the names of the loop's outcome nets.** Synthesis kept all 35 bits of loop.rise, loop.hold and loop.fall, but the buffer removal at the floorplan merged 12, 8 and 12 of them into the nets of their drivers, and the routed design showed 20, 26 and 20. A hook before the floorplan now sets dont_touch on the 105 nets, and the flow bench fails unless both the synthesised netlist and the routed design hold all of them with a driver.

**The flow costs more than its budget.** The flow bench took 24.2 CPU-minutes and 15.4 minutes on 2 cores (signoff sim at commit ec2044b, with other jobs on the machine's 8 cores), against the 15 CPU-minutes that it shares with the logic bench, which took 1.4 in the same session. Detailed routing takes 16.6 of them, 5.7 in its first pass alone. Pin access ran twice, in global and in detailed routing, at about 2 CPU-minutes each (commit e2b8f2b, 25.6 CPU-minutes in all), until a site of padding each side of every cell cut it to 20 s of wall time and 38 CPU-seconds. At 30% utilization instead of 45%, the first detailed routing pass cost the same (5.5 CPU-minutes against 5.8, with 610 violations against 687), so density is not the lever.

**Detailed routing keeps the flow over its budget.** The router's first three passes reroute every routing window that holds a violation. The first pass leaves 500 to 780 violations spread over nearly all 81 windows, so the second pass costs as much as the first. At commit 4b81cfb on 2 cores the passes took 6.0, 6.6, 2.2 and 0.2 CPU-minutes, and the bench took 24.6. Four cuts are kept, and at commit 134f6c0 the bench costs 16.4 CPU-minutes and 16.4 minutes on one core, with detailed routing at 10.8 (`python3 -m rowlock.flow`, with other jobs on the 8 cores).

- The platform joined the M1 and M2 rails with an unbroken row of 98,000 V1 cuts, which every window loaded and checked its wires against. A cut every 0.54 µm took the first pass from 5.6 to 4.4 CPU-minutes on one core with the same 776 violations.
- Global routing at half of each layer's tracks instead of a quarter left 600 violations after the first pass instead of 776.
- The steps around detailed routing took 30 to 90% more CPU time on two cores than on one, even with passive OpenMP waits, so the bench runs on one core.
- AO221x1 drew two first-pass violations a cell and AO32x1 one, against 0.4 for the flops. With these and the other complex AND-OR cells kept out, synthesis gives 2,946 cells instead of 2,910, and the first pass leaves 501 violations. The repair after global routing then moved a pin onto the kept net loop.hold[19] (ODB-0373), so it is skipped together with the routability passes of global placement. The slow setup slack is 20.9 ps.

Three cuts were measured and not kept. One-sided clamps of the loop outcomes, which are exact because the integral never leaves ±2048, saved 96 cells in `make synth` but gave 120 more in the flow's synthesis. Two sites of padding at detailed placement left 707 first-pass violations. M2 at 0.7 and a top routing layer of M5 did not lower the first pass's cost. Without the cells kept out, the skipped steps cost 21.5 CPU-minutes, because one violation held out to a fifth pass.

**The RTL harness gave the lane a new code half a word early.** The harness read pid and pie at each of a word's two lane calls, so the second call already ran at the code that the falling edge of clk_word had just set, and a code reached the lane 2.5 words after the oldest decision of its word, while the model's loop took 3. The lane's code register takes pid and pie on the rising edge of clk_word, and the harness now does the same, so both calls of a word run at one code, 3 words after the oldest decision. The logic bench's model-against-RTL case now also compares the code of every lane call with the model's loop. With the old harness it found 912 of 2,000 words run at another code.

**The idle mean settled up to 1 LSB off a steady integral.** The first running mean took the floor of mean/64 off itself each tracking word, so it stopped moving as soon as that floor reached the integral, from whichever side it came. A steady integral of −52 (about +99 ppm) held at −51 after rounding when the mean came from 0, and at −52 when it came from below, a dead band of 1 LSB (1.9 ppm). The mean now takes its rounded value off itself, the same value that idle loads into the integral, so a steady integral holds exactly and the rounding adder is shared.

**The floorplan's setup repair moved a pin onto a kept net.** With the calibration reading the words in the demultiplexer's order, synthesis gave a netlist on which the floorplan's setup repair (unbuffer, size-up and pin swap) tried to connect a pin to loop.hold[10], one of the 105 outcome nets kept with dont_touch, and the database stopped the flow (ODB-0373, CI run of commit 1100fb1). Keeping the buffers on the outcome nets as well did not help, and keeping every cell on them moved the same refusal to the clock tree's repair (ODB-0370). The floorplan now removes the synthesis buffers, which leaves kept nets alone, and setup is repaired from placement on. The flow on commit 1100fb1 with that setting gave 50.6 ps of slow setup slack, 35.2 ps of slow hold slack, 408.9 and 23.6 ps at the fast corner, no routing violation and 3,668 cells (`python3 -m rowlock.flow --cores 3`, 25.5 CPU-minutes).

**The ripple-peak idle case compared one LSB with its sign.** The case waits for the integral to come back within one LSB of the peak it saw, but took that LSB as `held_ppm(1)`, which is negative because the held frequency falls as the integral rises, so it waited for the integral to pass the peak by one LSB. With the word order corrected, the model's decisions moved by a UI and the peak of seed 21 (−36, 68.7 ppm) was never passed within 256 words, though the integral came back to it. The case takes the size of the LSB now.

**An early idle that returned to track after 128 tracking words missed the idle recovery row.** The rule first marked the mean learned after 128 tracking words. But the acquire integral lies a median of 108 LSB off at lock (95th percentile 236 LSB, 400 model trials at ±100 ppm), and the 1/64 mean still carries it. After 128 words the held mean was up to 302 ppm off, and errors outlasted 256 UI in 12 of 4,096 model trials (worst 352 UI). After 256 words it was up to 131 ppm off, and 7 trials missed (worst 320 UI). After 384 and 513 words the worst was 16 UI. The mean now counts as learned after 512 tracking words in a row since acquire, and idle keeps the mark. Before that, idle returns to acquire, where the starting integral does not matter (worst lock 720 UI from 0 and 704 and 720 UI from 250 LSB off either way, 2,000 model trials each).

**The first early idle left the vote of the first quiet word open.** The sequencer read the idle bit from its register flop, so it took idle a word after the write. The loop then applied the vote of the first word that the stopped far end gave, which in acquire moves the integral by 32 LSB. The case idle_early_acquire_plus_100ppm found the state still acquire after the request and the vote not blocked. A write that sets the bit now reaches the sequencer on its own edge. Clearing it still goes through the flop, so the return keeps its timing.

## Model

**Pulse-response tails wrapped in the FFT.** The first-cut model filtered the whole bit sequence by FFT, which wrapped the channel's microsecond tail onto the start of the record by up to 8.6 mV after 5 ns. The model now sums each bit's pulse response with its whole tail.

**The model's margins took the data pair as centred.** The timing margin took the whole clkb skew off the opening as if d0 and d1 sat half of it either side of the eye centre, the error rate and the voltage margin looked at d0 alone at the circular mean of all trials, and the lane's sampling-offset row read d0 alone. The lock trials now record the d0 and d1 instants of every tracking word, the dither is taken about the centre of the statistical eye's 1e-12 opening rather than each trial's own mean, and each slicer's timing margin (twice its distance to the nearer edge of its opening), voltage margin and error rate are taken trial by trial. The rows give the worst trial of the worse slicer. The lane prints each slicer's signed offset, and model_sampling_offset is the worse of d0 and d1. The model still takes the median clkb skew of each PI table, while the new rows pi_data_pair_spacing and pi_edge_pair_spacing read the worst of the 64 codes.

The pair spacing moves the rows below. The old model rows come from the model of commit eab0e81 run on the parameters of the same block runs, and the old sampling offsets from the baseline of the studies run of commit bf87f3d. The new figures come from the blocks benches through `signoff sim` with the code of commit dff472c, and from the lane benches with the code of commits 0a0e341 (ss) and dff472c (tt and ff).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Model sampling offset, worse data slicer (model and schematic, UI) | 0.028 (d0) | 0.0335 (d1) | 0.0207 (d0) | 0.1822 (d1) | 0.0112 (d0) | 0.0376 (d0) |
| Timing margin (model, UI) | 0.5721 | 0.5517 | 0.3387 | 0.3196 | 0.6039 | 0.5872 |
| Voltage margin (model, mV) | 112.83 | 112.82 | 104.07 | 99.93 | 94.63 | 94.58 |
| Data instants about the eye centre, one side (model, UI) | 0.1238 | 0.1445 | 0.147 | 0.25 | 0.1268 | 0.1329 |

The jitter tolerance (0.55, 0.35 and 0.6 UIpp) does not move, because the jitter trials already decided d1 at its own instant through the checker, and the error rate estimate stays below its floor of 1e-30. At ss the model's trials at ±100 ppm leave d0 0.101 UI early and d1 0.097 UI late of the eye centre on average, and the worst trial holds d1 0.124 UI late, so the timing margin stays above the specification's 0.2. The lane's RTL at 0 ppm left d0 0.021 UI early and d1 0.182 UI late of the transistor eye centre, so model_sampling_offset misses at ss, and it waits on the pair spacing under the clock buffer's duty target. With the codes through the code register the RTL rests at data code 57 at ff, where it rested at 58, so the row moves from 0.011 to 0.038 UI, with d0 early of the transistor eye centre. At ss with doubled wire loads it rests at code 4 instead of 6, and the row reads 0.2265 UI (d0 early) against 0.1475 before, where clk_db rises 31.6 ps late (lane bench through `signoff sim --at wscale=2` with the code of commit dff472c). Across the 64 codes clk_db rises −2.60 to +7.61, +17.24 to +28.65 and −4.45 to +3.16 ps from half a period at tt, ss and ff (blocks bench, schematic, mismatch on).


**The far-end condition quoted the typical corner and a noiseless residual.** The datasheet's 6.565 mV came from the calibration study at tt with the blocks bench's residual, the worst of 20 mismatch samples searched without noise (5.0 mV). The crossed-corner study gave 5.168 mV at ss at −40 °C. The residual that the calibration rule leaves is larger because the count of 64 decisions carries the CTLE and slicer noise, and because the trim's largest step exceeds its LSB, 12.38 against 11.18 mV from code −8 to −7 at ss. `make far-end` now takes the operating-point share, the whole trim ladder and the noise at tt, ss, ff and the four crossings, and computes the residual that the rule exceeds with a chance of at most 1e-6 at any offset within the trim's reach. The smallest limit is 1.969 mV at ss, where the rule leaves 8.50 mV (far-end study at commit 6ce34c7, schematic), and the datasheet quotes it.

**The jitter tolerance at ss fell with the one-mixer pair skew.** The stretch row read 0.40 UIpp at ss in the CI run of commit c68ac3e and 0.25 UIpp in that of commit 6cc0d27, after the shaper loads were split, against its 0.3. The model's jitter trials decide d1 and e1 at their own instants, each pair's measured clkb skew included, and with the split loads clk_db rose 24.6 ps late of half a period at ss in the lane of the CI run of commit 059aac0. On the ss parameter file of the CI run of commit ef017fb, the jitter trials alone (`rowlock.rows.sj_trials`, random generator seed 1, 10 MHz, the bench's amplitude grid and trial count) pass 0.55 UIpp with that run's two-mixer skews (−0.8 ps on the data pair and +5.5 ps on the edge pair), 0.50 UIpp with no skew, 0.30 UIpp with the one-mixer skews (+24.6 and +21.1 ps) and 0.15 UIpp with +24.6 ps on the data pair alone (model). The drop therefore came from the design's pair skew, not from the trials or the loop, and the two-mixer PI mends it: the row reads 0.55, 0.50 and 0.55 UIpp at tt, ss and ff in the CI run of commit ab6bb6f, and 0.65, 0.60 and 0.55 UIpp in that of commit f1e5527 with the resized trim.

**With doubled wire loads the edge code lands on the two-mixer edge PI's capture at ss.** The glitch bench at ss with every wire load doubled (`signoff sim signoff/rowlock.toml glitch --corner ss --at wscale=2` on the circuits of commit 5de6cef, schematic) gives the edge code's arrival at the edge PI's retiming flops from 4.8 to 249.5 ps after its clock and the captures from 24.4 to 142.8 ps, so the edge setup is 11.8 ps and the edge PI slips 16 pulses. The data half holds 90.8 ps of setup and 125.7 ps of hold, and every restart case runs again within 1.39 words. The wire-load study of commit 86b235e shows the edge PI's table out of order at codes 23 to 25 and 55 to 56 at the same condition (largest step 18.95 ps). The one-mixer PI held 49.9 ps of edge setup there. At the locked loads the edge code arrives 183.9 to 207.1 ps after its clock and the captures fall at 31.8 to 51.4 ps (CI run of commit f1e5527), so the doubled loads move the arrival about 45 ps later against the edge PI's captures, until the arrivals straddle the end of the period and meet the next captures. Measured on the waves of both runs, the word stage's ripple path carries most of it: clk_code_e rises 153.5 ps after the clk_d rising edge at the locked loads and 201.8 ps with doubled loads (clk_word 146.0 and 191.2 ps), the register's clock to output grows from 31.7 to 36.3 ps to 41.4 to 46.9 ps, and the fold adds about 8 ps. The data half, retimed on clk_d, moved 14.7 ps in the same runs. The edge half is now retimed on clk_e. pie is always pid + 16, so the edge PI captures a quarter period after the data PI, and a flop on clk_e (through a local pair of 2-fin inverters, as clk_d has) takes the data retiming flop's master, which holds from each clk_d rising edge for half a period. The edge half's clock then follows clk_e by one flop and two inverters, as the data half's follows clk_d, and its codes arrive 62 to 74 ps after the data codes at every corner. The divider grows from 56 to 66 devices and the lane from 1,888 to 1,898, and clk_e carries the divider's 2-fin input, as clk_d does. The glitch bench gives (schematic, mismatch on, circuits of commit 6f689f6, `signoff sim` at one corner each, outside CI):

| Corner | Edge code arrival (ps after clk_d) | Edge captures (ps after clk_d) | Edge code setup (ps) | Edge code hold (ps) | Slipped pulses | Worst period error, clk_d and clk_e / clk_db and clk_eb (ps) |
|---|---|---|---|---|---|---|
| tt | 114.1 to 133.6 | 47.6 to 52.6 | 167.2 | 65.0 | 0 | 3.77 / 4.49 |
| ss | 138.2 to 164.2 | 34.1 to 45.7 | 124.5 | 99.8 | 0 | 4.58 / 6.20 |
| ff | 98.9 to 113.5 | 52.5 to 55.3 | 191.1 | 45.3 | 0 | 3.03 / 2.99 |
| ss, wscale = 2 | 166.9 to 198.0 | 24.4 to 39.5 | 84.2 | 134.6 | 0 | 5.05 / 6.36 |

The data half keeps 170.2/62.2, 129.5/93.7, 192.5/44.6 and 90.4/126.2 ps of setup and hold, and every restart case runs again within 1.47 words. With the divider's input on clk_e the edge PI's pair moves from +1.74, +5.59 and +1.24 ps to +1.31, +4.98 and +0.86 ps at tt, ss and ff (blocks bench at one corner each on the same circuits), so the edge pair row still misses at ss.

**With doubled wire loads the second mixer's latches miss their window at codes 24 and 56.** The blocks bench at ss with every wire load doubled (`signoff sim signoff/rowlock.toml blocks --corner ss --at wscale=2` at commit 3844cc3, schematic) steps the edge PI's table by −9.34 ps from code 23 to 24 and +19.03 ps from 24 to 25, and the same at 55 to 57, and the data PI's by −0.08 and 8.31 ps around codes 17 and 25. A table of codes 20 to 28 at the full table's arrival phases, with the edge PI's mismatch sample, repeats the −9.35 ps step and shows its cause (ss, schematic, one run at each wire load outside the benches). The second mixer's retiming latch is open only while second_fclk is high and fclk, the first mixer's retiming clock, is low, and fclk is high for about 160 ps of each 250 ps period at ss. At the locked loads the window after the step from 23 to 24 runs from 4143.1 to 4234.0 ps, 91 ps, and the four latch outputs flip 57 to 74 ps into it, count3 last, as it falls through the three-high one-fin PMOS stack. With doubled loads the window runs from 4171.2 to 4234.1 ps, 63 ps: count0 to count2 cross 17 to 37 ps after it shuts (fclkb falls 12 ps after fclk rises), and count3 stays high until 216 ps later, in the next window. The second mixer therefore runs a cycle on count 15 where the first runs on 7, at the one step of the quadrant where all four count bits flip, and clk lands early with it; the clock buffer's coupling between clk and clkb would carry it there, but that path is not measured. Two repairs fit: open the latch from the second mixer's rising edge and stop it with a short pulse after the first mixer's rising edge in place of fclk's whole high phase, or bring fclk nearer 50% duty. Neither is built, and the rows stand in `signoff/pending`.

## Rows still open

The rows below stand in `signoff/pending`. Each names its attempts, all described above, and its best figure.

| Row | Attempts | Best figure so far (run) |
|---|---|---|
| pi_edge_pair_spacing and clock_duty | fourteen: phase splitter, AC-coupled duty corrector, complement mixer with shared selects, three static rebalances of the port shapers and legs, a slow duty loop of 301 devices, a duty loop at the clock buffer pins (commit 7c7e62d) and the same loop on the one-mixer PI with split shaper loads, a complement mixer with its own retiming (commit 2453c8c), a delay-locked half period tested on its line alone, a duty loop with a skew stage on the clkb path, and the two-mixer PI with the buffer's coupling at one fin and at two fins (kept) | the data pair meets its row (−2.53, −3.52 and −2.41 ps); the edge pair reads +1.31, +4.98 and +0.86 ps at tt, ss and ff with the divider's input on clk_e (blocks bench at one corner each on the circuits of commit 6f689f6, schematic), +1.74, +5.59 and +1.24 ps before, and the buffer's duty 50.7, 52.1 and 49.2% (spacing bench at commit 1d99b98, schematic); model_sampling_offset now meets its row |
| glitch_cost | three: every mid-quadrant step in its own words with each restart in its own deck, the present walks from codes 5 and 37 with the three clears in one deck (kept), and behavioural quadrant clocks in every glitch deck (kept) | 11.75, 11.32 and 12.56 CPU-minutes at tt, ss and ff against 13 (clean-clone CI run of commit fd6a179), but 13.59, 13.02 and 14.39 in the CI run of commit 7efa64f, so the line is not held from run to run; 12.5, 11.6 and 13.0 outside CI (commit 3844cc3) |
| reference_clock_tolerance | follows clock_duty | not stated while the pair rows miss |
| wire_loads:pi_steps and wire_loads:pi_pair_spacing | none yet: found by the wire-load study of commit 86b235e; cause measured (the second mixer's latch window, entry above) | 18.95 ps largest and −9.22 ps smallest edge step, +21.23 ps edge pair, at ss with doubled wire loads (same study); 19.03, −9.34 and +20.72 ps at commit 3844cc3 |

The edge code window with doubled wire loads meets its rows with the edge half retimed on clk_e (the entry above), so it has left the list. The crossed-corner study, run again at commit 3844cc3 on the two-mixer PI, gives a model sampling offset of 0.0115, 0.0155, 0.0173 and 0.0437 UI at ss at −40 °C, ff at 0.665 V and 125 °C, ss with the passives at 0.8 and ff with them at 1.2 (0.113 UI at ss with the passives at 0.8 at commit 89a4d98, on the one-mixer PI), with every row of the blocks and lane benches met at the four crossings, so crossed_corners:model_sampling_offset has left the list. The clock pair has three or more recorded attempts. The sampling offset with doubled wire loads reads 0.043 UI at ss on the two-mixer PI (wire-load study at commit 86b235e), against 0.204 UI on the one-mixer PI, so it has left the list. The flow's cost, open with seven attempts, fell to 8.45 CPU-minutes in the CI run of commit ab6bb6f, under the 12.5 of its line, and the sampling offset now meets its row, so both have left the list. The trim range meets its aim at both wire loads with the switch-first trim (the trim entry above), so it has left the list. The PI's largest steps at ff, open since the CI run of commit 672fe54, are met with the split shaper loads (6.97 and 7.08 ps in the CI run of commit 059aac0), and the lane's cost with the clocked D stage (4.74, 4.27 and 4.83 CPU seconds a bit at tt, ss and ff in the same run).
