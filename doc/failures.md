# Design failures

Each entry gives what failed, its cause and the fix now in the tree.

## Lane

**The whole lane had no operating point.** ngspice failed its transient operating point with a timestep too small, because the latches, dividers and retiming flops have many stable states. The lane runs now start from a supply ramp of 200 ps with `uic`.

**The CTLE stayed off for the first 100 ns.** From a cold supply the bias servo charges its 1 pF compensation capacitor at about 5 µA, so the CTLE outputs sat at vdd for the whole of a short run. The lane command now runs the bias alone to its operating point and starts `nbias` there with `.ic`.

**The lane ran at 18 CPU seconds a bit.** About 2,850 BSIM-CMG devices cost some 14 µs each per iteration, and a 1 ps maximum step gave over 125 time points a bit. The run now takes the simulator's own step control above a 2 ps maximum.

**The channel ladder stopped larger time steps.** With a 4 ps step the transient aborted at 0.8 ns on an inner node of a skin-effect branch, because the fitted branches reached time constants of 0.5 ps and their series nodes carry no capacitance.

**The mismatch seed of the deck was ignored.** ngspice keeps the first `.option seed` it reads, and the header comes first. The lane now draws from the header's seed 1 and fails if the header sets another.

**The kit's extracted flip-flop had no operating point.** The extractor's `$` annotations put `w=` and `l=` on the parasitic resistors, and even with them removed ngspice 45 returned NaN at every node. The load flops use the kit's schematic netlist, with its devices renamed for OSDI and without `W`.

## Blocks

**A relative run folder broke the runner.** The deck included the header by a path relative to the project root while ngspice ran inside the run folder. `rowlock.spice.Context` now resolves the folder first.

**The CTLE tails dominated its offset.** 16-fin tails at gm/ID 4.3 gave 12.9 mV sigma at the output. 12-fin tails at gm/ID about 3, with the degeneration retuned, give 9.8 mV sigma over 30 seeds at tt, of which 3.7 mV comes from the tails.

**CTLE peaking spread over corners.** A zero near 1.1 GHz spread peaking by 1.5 to 2 dB, lowest at ff where RS·CS falls to 0.64 times. A lower zero with a smaller degeneration ratio holds the spread to 0.6 dB.

**The CTLE's cal gate made the first iteration singular.** For some seeds the first plain iteration of the shorted inputs was singular, and the runner fails a run on that message. The CTLE decks go straight to gmin stepping with `.option noopiter`.

**The line took the wrong impedance in scikit-rf.** `DefinedGammaZ0` in scikit-rf 2.3 ignores a `Z0=` argument, so the loss came out 0.34 dB low at 1 GHz. The line impedance is passed as `z0=` and the port impedance as `z0_port=`.

**The differential S21 came out zero.** `se2gmm` pairs ports in the order inp, inn, outp, outn, and the first order did not. A test holds the differential S21 equal to the single-ended one.

**The channel delay was 143 ps.** The skin term's internal inductance is 53% of the external inductance at 4 GHz on a line this lossy. A relative permittivity of 3.1 gives 131.9 ps.

**A factor of 2 in pJ/bit passed its test.** `pytest.approx` adds an absolute tolerance of 1e-12, as large as the values near 1e-12 under test. The energy tests pass `abs=0`.
