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

**The slicer offsets of the blocks bench cost 29 CPU-minutes.** Each of the 20 samples ran a 120-cycle input ramp at code 0 before its calibration sweep. The raw offset of a sample is now its residual plus its kept code times the LSB, which agreed with the ramp within 0.76 mV on all 20 samples at tt and costs 10.6 CPU-minutes.

## Logic

**The loop update did not fit half a word.** With the vote and the phase update on the rising edge of clk_word after the word's newer half arrived on the falling edge, the path from the 1:2 stage through the vote, the integral and the clamp needed about 2 ns at the slow corner against the 0.99 ns half cycle (OpenSTA on the mapped netlist, ideal clocks, no wires). Edges 0 to 7 are now summed and registered on the rising edge, edges 8 to 15 are summed after it, and the vote picks one of three loop outcomes (vote -1, 0 and +1) computed a word earlier. The phase, the integral, pid and pie all update on the falling edge, with the same latency as before.

## Model

**Pulse-response tails wrapped in the FFT.** The first-cut model filtered the whole bit sequence by FFT, which wrapped the channel's microsecond tail onto the start of the record by up to 8.6 mV after 5 ns. The model now sums each bit's pulse response with its whole tail.
