# rowlock

rowlock is an 8 Gb/s NRZ receiver slice for a die-to-die port on an organic package, designed on the ASAP7 predictive FinFET kit at 0.70 V ±5% from −40 to 125 °C. The pads feed a 100 Ω termination and a source-degenerated CTLE. Four StrongARM slicers, clocked at half rate, take data and edge samples, and each has a 4-bit capacitive offset trim. Two 6-bit phase interpolators with clock buffers place the data and edge clocks from quadrature 4 GHz clocks, and CMOS demultiplexers bring both sample streams down to 8-bit words at 1 GHz. A code register of 12 flops takes the PI codes from the logic, its data half on a clock that the divider retimes on clk_d and its edge half on one that it retimes on clk_e, so that each code reaches its PI a fixed time after that PI's own clock edge at every corner. Every clock block is CMOS with no static current, so only the CTLE and its bias draw standing current.

```
 rxp,rxn ── rx_term ── ctle ──┬── slicer d0 (clk_d)  ─┐
 (pads)     100 Ω,150 fF  cal ├── slicer d1 (clk_db) ─┴─ demux data ── dword[7:0]
                              ├── slicer e0 (clk_e)  ─┐
                              └── slicer e1 (clk_eb) ─┴─ demux edge ── eword[7:0]
 ck0,ck90,ck180,ck270 ─┬─ pi data ── clkbuf ── clk_d, clk_db ─┬─ clkdiv ── clk_2g, clk_1g, clk_word
  (4 GHz)              └─ pi edge ── clkbuf ── clk_e, clk_eb ─┘    └── clk_code_d, clk_code_e
 bias ── ctle tails         coderegister (clk_code_d, clk_code_e) ◄── pid[5:0], pie[5:0]
                            trims 4 × [3:0], cal
```

The circuits are hand-written ngspice netlists in `circuits/`, one block a file, sized from the gm/ID and inverter delay tables that `make tables` builds. The lane's top level is `circuits/top/rowlock_lane.spice`. The receiver logic in `rtl/` runs on clk_word at 500 MHz: a 1:2 stage on both edges of clk_word, a sequencer with time-outs, slicer offset calibration, a second-order bang-bang loop, a PRBS7 generator and checker, and a register block. The Python link model in `rowlock/` gives each block a class with COM-style parameters taken from block simulations at the corner, and the logic trains the lane's trims and PI codes on it.

## Results

The lane figures below come from the lane bench (`build/venv/bin/python -m rowlock.lane lane`) in the CI run of commit 7efa64f (clean clone, empty HOME, Debian's Python 3.13 first on PATH, 8 cores, nothing else running), which runs the blocks, glitch and lane benches at tt, ss and ff, with the lane's own mismatch sample. Each PI there holds two mixers, each slicer the switch-first trim, and the code register's edge half is retimed on clk_e.

| Figure (schematic unless marked) | tt | ss | ff | Specification |
|---|---|---|---|---|
| PRBS7 bit errors, transistor lane | 0 of 144 bits | 0 of 144 bits | 0 of 136 bits | 0, at least 127 bits |
| Eye height at the slicer input, 0.45 UI window | 255.2 mV | 265.0 mV | 217.5 mV | at least 60 mV at ss |
| Horizontal eye at the slicer input | 0.938 UI | 0.911 UI | 0.950 UI |  |
| Horizontal eye (model) | 0.931 UI | 0.908 UI | 0.952 UI |  |
| Model against transistors, eye width | 0.64% | 0.37% | 0.23% | at most 20% |
| Model sampling instant of the worse data slicer from the transistor eye centre | 0.002 UI (d0) | 0.018 UI (d0) | 0.018 UI (d1) | at most 0.1 UI |
| Signed model offsets of d0, d1, e0 and e1 (late is positive) | +0.002, −0.001, +0.007, −0.012 UI | +0.018, +0.010, +0.005, −0.024 UI | −0.015, −0.018, −0.005, −0.020 UI |  |
| Edge samples that differ from the held data | 0 of 72 | 0 of 72 | 0 of 67 | 0 |
| Lane energy from its supply | 0.214 pJ/bit | 0.175 pJ/bit | 0.279 pJ/bit | at most 1.2 pJ/bit at tt |
| Clock input energy from the four ck sources | 0.00177 pJ/bit | 0.00161 pJ/bit | 0.00204 pJ/bit |  |
| clk_db and clk_eb from half a period after clk_d and clk_e, median in the lane's own sample | −0.4 and −2.4 ps | −1.0 and −3.6 ps | −0.4 and −1.9 ps |  |
| RTL trims (d0, d1, e0, e1) | −1, −1, +1, −1 | −1, −1, +1, −1 | −1, −1, +1, −1 |  |
| Data and edge PI codes, RTL | 52, 4 | 11, 27 | 56, 8 |  |
| Slicers whose crossing code through the words differs from their pins | 0 | 0 | 0 | 0 |
| Word bits traced by their trim signature to another slicer than the datasheet's | 0 | 0 | 0 | 0 |
| Word bits before and after either clk_word edge, least | 497.3, 487.5 ps | 492.9, 480.6 ps | 498.4, 491.6 ps |  |
| Lane CPU seconds a simulated bit | 3.67 | 3.35 | 5.34 | budget 7 |

The model rows of the blocks bench in the same run, on the model of each corner fitted to that corner's block runs:

| Figure (model) | tt | ss | ff | Specification |
|---|---|---|---|---|
| Lock after calibration, worst of 2,000 random start phases at ±100 ppm | 720 UI | 640 UI | 688 UI | at most 2,000 UI |
| Errors end after a 1 µs idle at ±100 ppm, worst of 256 entry instants | 16 UI | 16 UI | 16 UI | at most 256 UI |
| Held frequency error at idle entry, worst | 19.9 ppm | 16.1 ppm | 23.7 ppm | |
| Drawn lanes that end in cal_timeout, of 1,000 | 0 | 0 | 0 | |
| Trim range (+7 LSB) over the combined CTLE and slicer offset sigma | 4.68 | 5.02 | 4.14 | |
| Largest far-end differential during calibration within the residual row | 5.74 mV | 5.77 mV | 7.29 mV | |
| Sinusoidal jitter tolerated at 10 MHz | 0.65 UIpp | 0.60 UIpp | 0.55 UIpp | at least 0.3 UIpp (stretch) |
| Timing margin at 1e-12 | 0.626 UI | 0.607 UI | 0.610 UI | at least 0.2 UI (stretch) |

The stretch row jitter_tolerance read 0.25 UIpp at ss in the CI run of commit 059aac0, with the one-mixer PI, whose clk_db rose 24.6 ps late of half a period in the lane there. The model's jitter trials take each pair's skew into the d1 and e1 instants. On the ss parameter file of the CI run of commit ef017fb they pass 0.50 UIpp with no skew and 0.30 UIpp with the one-mixer skews put back (model), so the drop followed the pair skew. With two mixers the pair sits within 1 ps of half a period in the lane, and the row reads 0.60 UIpp at ss in the CI runs of commits f1e5527 and 7efa64f (0.50 UIpp in that of commit ab6bb6f, before the trim was resized).

The 16 UI of the idle row is the first word after the far end resumes, while the PRBS7 checker refills its history; no trial had an error after it. That row takes the blocks bench's residual over 20 samples without noise. The datasheet's condition of use is 0.92 mV at ss from the far-end study (`make far-end` at commit 86b235e, schematic), which takes the residual that the calibration rule leaves on each corner's trim ladder and noise. It was 1.97 mV before the trim was resized, because the ss ladder's largest step grew from 12.38 to 13.81 mV and the rule's residual there from 8.50 to 9.30 mV of the 10 mV row.

![Lane eye at tt](doc/img/lane_eye_tt.png)

Each PI holds two mixers. The second takes the complement of each quadrant clock and its own latches take the first mixer's retimed count half a period later, so clk and clkb both rise on PMOS legs through the same chain of stages, and the clock buffer couples the two mixers at the strength of its first stage. Over the 64 table codes with mismatch, clk_db rises −2.53, −3.52 and −2.41 ps from half a period after clk_d at tt, ss and ff, and clk_eb +1.31, +4.98 and +0.86 ps after clk_e (blocks bench in the CI run of commit 7efa64f, schematic), against ±4 ps. Both pairs now carry the divider's input on clk, as the lane loads clk_d and clk_e; without it on clk_e the edge pair read +1.74, +5.59 and +1.24 ps (blocks bench at commit 1d99b98). The edge pair misses at ss through its own mismatch sample, whose median spacing was +5.5 ps there, while the pattern over the codes is 2.5 ps peak to peak without mismatch, so pi_edge_pair_spacing stands in `signoff/pending`. A centring of each lane's median set at calibration is the planned fix, and `make contributions` shows where the spread arises. The model takes the median clkb skew of each pair into the d1 and e1 sampling instants, and the lane's worse data slicer samples 0.005, 0.008 and 0.027 UI from the transistor eye centre at tt, ss and ff (lane bench at commit 1d99b98 outside signoff, schematic). The logic's reset also clears every PI state flop and latch to code 0, so a PI restarts whatever state its own clock left it in. Every row of the specification at every corner, the block tables, the assumptions of the error-rate estimates and the study tables are in the rowlock datasheet (`doc/datasheet.md`), generated from that run. The register map is in the section on the logic below. The lane eyes come from the lane bench and the statistical eyes and bathtubs from the blocks bench of the same run. The channel's loss comes from its analytic model.

![Statistical eye at tt](doc/img/stat_eye_tt.png)

![Bathtub at tt](doc/img/bathtub_tt.png)

![Channel loss](doc/img/channel_loss.png)

A figure marked schematic comes from a transistor simulation of the netlists in `circuits/`. A figure marked model comes from the Python link model. Nothing in this tree is extracted from a layout. A transient run proves no low error rate, because ngspice's devices are silent in transient: each error count states how many bits were compared.

## Running

You need ngspice 45 with the kit's OSDI models under `$PDK_ROOT/asap7`, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3.11 or later with its `venv` module and its shared library (on Debian 13 the packages python3-venv and libpython3.13, which `.ci/run` installs where they are missing), and the `signoff` command. `signoff` is the project's sign-off tool, and the project needs it: only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Carry PRBS7 through channel and transistor lane at the typical corner:

```
make lane
```

Run the tests and the whole sign-off, which is what CI runs:

```
make test
```

Both commands first run `make setup`, which builds a virtual environment in `build/venv` with the `python3` on your PATH and installs the pinned packages of `requirements.txt` into it (NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb), and then build the tables and the channel ladder. Nothing is installed outside `build/`, so a distribution's own Python, which refuses pip outside a virtual environment, serves as well as any other. The environment is built again when `requirements.txt` changes, and `make clean` removes it. Every make target and every sign-off bench runs `build/venv/bin/python`, and so do the commands below. `make lane CORNER=ss` runs another corner. The lane prints each step and its simulated time as it goes and writes its run folder, logs and eye plot under `build/runs/CORNER/`. `make plots` copies the newest lane eyes, statistical eyes and bathtubs from `build/` into `doc/img/`, and `make plots RUN=FOLDER` takes them from a signoff output folder instead and draws `doc/img/training_trace.png` from the logic bench's training trace. `make datasheet RUN=FOLDER NAME="signoff run of commit abc1234"` writes `doc/datasheet.md` from that folder and `doc/datasheet_source.md`. Nothing else writes to the committed tree.

| Command | What it runs |
|---|---|
| `build/venv/bin/python -m rowlock.lane lane --corner tt` | the lane bench of the sign-off at one corner |
| `build/venv/bin/python -m rowlock.blocks --corner tt` | the blocks bench at one corner, in `build/blocks/CORNER/` |
| `build/venv/bin/python -m rowlock.lane train --case tests/cases/train_slicer_in_range.json` | the lane's training step alone, on the nominal model with a case's fields |
| `make logic` | the logic bench and the reset test in Icarus |
| `make flow` | the logic through the stock OpenROAD flow, with slack at the slow and fast corners and routing violations |
| `make synth` | Yosys maps the logic to the kit's cells, fails on a latch and prints the cell count |
| `build/venv/bin/python -m rowlock.rtl train PARAMS.json --out RESULT.json` | the RTL trained on the model of a parameter file |
| `build/venv/bin/python -m rowlock.ctle ac --corner tt` | CTLE DC gain, peaking at 4 GHz, zero, output common mode, power |
| `build/venv/bin/python -m rowlock.ctle offset --corner tt --samples 30` | CTLE output offset sigma over fixed seeds |
| `build/venv/bin/python -m rowlock.slicer resolve --corner ss` | slicer resolve time for 20 mV, power, input capacitance |
| `build/venv/bin/python -m rowlock.pi table --corner tt` | PI absolute delay table, steps, turns, clock pair spacing |
| `build/venv/bin/python -m rowlock.pi walk --corner tt` | both PIs through every code in steps of +1 and −2, a word a step, then a jump of 21 codes: the worst pair spacing and duty once both polarities carry each new code, and the settling after start-up and after the jump (`--ref-duty 0.48` and `--ref-quadrature-ps 2` run any PI deck with other reference clocks) |
| `build/venv/bin/python -m rowlock.glitch --corner tt` | PI period error on code steps through the divider and the code register, register margins (`--at temp=125` and the like for a crossing) |
| `build/venv/bin/python -m rowlock.demux --corner tt` | demultiplexer word errors, the slicer behind each word bit and the words' lag behind their decisions, power, with `--margins` the retime window, with `--clock-duty 0.57` clk and clkb at another duty, with `--short-period-ps 16` every clk_d period shortened as two code steps of 8 ps would, with `--pins` the charge of the word-load stand-in against the whole kit flop |
| `build/venv/bin/python -m rowlock.lane offsets --corner tt --far-end-mv 10` | the lane's offset run with a DC differential at the far end of the channel during calibration |
| `build/venv/bin/python -m rowlock.offsets blocks --corner tt` | the cal gate's on resistance and the CTLE offset over 30 receiver copies, with `--slicers` the slicer runs behind the 1,000 calibration draws |

## The lane bench

`python3 -m rowlock.lane lane` is the signed-off lane bench. At each corner it reads the header and the leaf netlists that `signoff` hands it in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and it fails unless every leaf is a transistor netlist with mismatch on each device. It then does the following:

1. It runs the block benches that the model needs at the corner (CTLE AC and noise, the data PI table at nominal devices, the slicer sampling delay, the trim LSB from the end codes and the slicer noise estimate), and fits the CTLE in magnitude and phase.
2. Beside them, it runs the whole lane with the far end quiet at its 0.50 V common mode and `cal` high, and steps every slicer's trim upward from −8 as calibration does. A code reaches the PIs only at the first rising edge of clk_word, so the clocks are timed from that edge on, and the PRBS run fails if the codes settle after the part of the record that it skips. The code at which each slicer turns to ones gives its offset to within half an LSB, and the model takes the middle of that interval. The same run times clk_d and clk_e from the ck0 pin at codes 0 and 16 under the lane's own loads and mismatch, and the PI table is moved onto those delays. It also reads every slicer's decisions through dword and eword at the word clock, in the logic's slot order (the even bits from d1 and e1, the odd bits from d0 and e0), places each word bit at its own slicer's clock edge two clk_d edges before the clk_1g edge that puts the word out, as the demultiplexer bench measures it, and prints `offset_word_slot_errors`, the number of slicers whose crossing code read through the words differs from the one at their pins. That count cannot see a swap of two slicers that cross at the same code, so after the sweep two windows of 1.375 ns hold each slicer at trim ends that give it a two-bit signature of its own (d0 +7 and +7, d1 +7 and −8, e0 −8 and +7, e1 −8 and −8). Each place of dword and eword is traced to the slicer whose signature at its pins it carries, from the decisions sampled at least one UI inside each window, and `offset_slot_identity_errors` counts the word bits whose slicer differs from the datasheet's, or that carry no slicer's signature (row slot_identity, at most 0). The run fails if a slicer does not give its own signature at its pins. It goes on 2 ns past the last window, so that its decisions have come out in the words.
3. It runs the RTL in Icarus around the model of the corner, through calibration, wait for data, acquisition and 256 words of tracking. It stops with an error unless the RTL ends in tracking with no time-out, and prints the state, the flags, the trims and the codes.
4. It carries PRBS7 through the transmitter, the channel and the lane with the RTL's trims and the mean data code of its last 64 tracking words, reads the words at the kit flip-flops' clock, and compares them with the bits sent. The mean is taken on the unwrapped phase accumulator and wrapped afterwards, because codes that straddle 63 and 0 would otherwise average half a UI away.
5. It compares the model with the transistors on the eye width and on the distance of each data slicer's sampling instant from the transistor eye centre, each at its own instant from the PI table, its pair's clkb skew and the sampling delay. `model_sampling_offset_ui` is the worse of d0 and d1, and `model_offset_d0_ui` to `model_offset_e1_ui` give each slicer's signed offset (positive is late), d0 and d1 from the eye centre and e0 and e1 from the crossing centre half a UI away. It also prints the energy from the lane's supply and, beside it, the energy that the four quadrature clock sources deliver into the ck pins (`clock_input_pj_per_bit`).

Each lane run starts from a 200 ps supply ramp rather than an operating point, because the latches and dividers leave the operating point ambiguous, and the CTLE bias starts at its own operating point. The simulator's step is held to 2 ps at most, because steps of 2.5 ps and more stalled during a bench clock edge at ff. Where a run stalls, it is repeated at 1 ps, and the stalled log is kept beside the new one. The runs use the KLU solver.

The lane's mismatch sample is drawn from seed 1, the header's own seed, with 8 mV sigma on every device. Both lane runs expand the same instances in the same order and print the same three draws, and the command fails if they differ.

The lane holds 1,898 devices: two PIs of 586, two demultiplexers of 164, the code register of 130, a divider of 66, four slicers of 39 and the rest, and it loads its word outputs with the D and CK pin stages of the kit flip-flop (8 devices each, and 0.13 fF for the rest of the master latch on its inner node, within 0.5% of the whole flop's charge on both pins) with their clock pins on clk_word, the same D pin stage for the second capture flop of each bit, clocked from ideal copies of clk_word and its complement, and the logic's clock root and its route on clk_word. Before the code register it cost 4.2, 3.9 and 4.3 CPU seconds a simulated bit at tt, ss and ff, its own block runs included (the CI run of commit 187c57a). With the keeperless register it cost 4.14, 3.64 and 6.46 in the CI run of commit c68ac3e, where the ff PRBS run stalled on a bench load of bare gates and ran again at 1 ps. With the clocked D stage in that load it cost 4.74, 4.27 and 4.83 at tt, ss and ff in the CI run of commit 059aac0. With two mixers a PI it cost 3.73, 3.36 and 3.77 in the CI run of commit ab6bb6f, and with the two signature windows, which take the run to 270 simulated bits, 3.77, 3.36 and 3.79 in the CI run of commit f1e5527. In the CI run of commit 7efa64f it cost 3.67, 3.35 and 5.34: the ff offset run stalled at the 2 ps step at 7.01 ns ("trouble with node xchannel.p24_s1") and ran again at 1 ps. All are within the budget of 7. The figure grows with the load on the machine.

## The blocks bench

`python3 -m rowlock.lane blocks` runs at tt, ss and ff under `signoff`. It runs the CTLE AC, noise and offset benches, the slicer residual offset over 20 mismatch samples with the calibration rule, the slicer resolve time, trim LSB, sampling delay, aperture and noise estimate, both PI tables over 64 codes with mismatch (the edge PI draws its own sample from seed 2) with the clock pair spacing of every code. It also measures the cal gate's on resistance in a DC run and the CTLE output offset over 30 receiver copies, each with its own mismatch draw. It then builds the model of the corner from those runs and prints the model's rows: the lock time over 1,000 random start phases at +100 ppm and 1,000 at −100 ppm, the recovery after a 1 µs idle over 128 entry instants at each of +100 and −100 ppm with the held frequency error, the jitter tolerance at 10 MHz, the statistical eye and the timing and voltage budgets. It draws 1,000 lanes (one CTLE offset shared by the four slicers and one offset for each slicer, from the two measured sigmas), runs the calibration rule on each with the corner's LSB and noise, and prints the share that ends in cal_timeout and the trim range over the combined sigma. The model takes `cal` as the measured gate across the CTLE inputs, so a far-end differential during calibration reaches the slicers as the gate and the termination divide it. Its error rates are estimates, printed with the noise and jitter they assume (clock and transmitter random jitter of 0.4 and 0.3 ps rms are assumptions). Its last figure is `cpu_minutes`. The PI and slicer decks run on KLU. The slicer benches find each threshold by a successive-approximation search: a bench source follows the slicer's own decisions and halves its step each cycle, so a sample's calibration and residual take 12 cycles. The PI table's four clocks are behavioural sources with the same trapezoid as PULSE sources, which set no breakpoints. The bench costs 4.78, 4.83 and 5.00 CPU-minutes at tt, ss and ff in the CI run of commit 7efa64f (5.26, 5.35 and 5.34 in that of commit f1e5527), against its budget of 9.

## The glitch bench

The glitch bench (`python3 -m rowlock.glitch`, sign-off bench `glitch` at tt, ss and ff) drives the codes the way the lane does. A short run first times the logic's launch at the corner: a kit DFFLQNx1 flip-flop stands for the logic's pid and pie flops on each of four taps of a kit buffer chain, which delay the launch by 0 and by about 100 ps and skew the bits by about 30 ps. In the main run, digital shift registers (XSPICE flops, preset to each word's bits) shift on the falling edges of the simulated clk_word and drive each register input after its tap's measured delay, so each code leaves at the edge that the divider really gave. The code register takes pie on its edge clock and pid on its data clock, clears to code 0 until the logic's reset is released, and feeds both PIs with their clock buffers and slicer-pin loads, and the real divider runs from clk_d and clk_e with the logic's clock root, its route and the 1:2 stage's capture pins on clk_word. After one lead word, each word steps pid by +1, −1, +2 or −2 across each boundary (16, 32, 48) and the wrap, and walks by +2, −2, +1 and −1 from codes 5 and 37, where the ff tables' largest two-code steps start, with pie = pid + 16. The groups follow in code order, and a jump of up to 16 codes moves the pair to the next one. A jump across a boundary moves the first mixer's legs onto a port whose input changes only at the next falling edge, so both mixers lose pulses in that word, and every jump word is left out of the period check. The run fails when clk_word does not hold exactly 8 clk_d rising edges, when the register holds another code than the one launched, or when a clock stops. It prints the worst period error of clk_d and clk_e and, apart, of clk_db and clk_eb over the boundary steps, the largest period change of any of the four clocks over every step (`pi_largest_step_period_change_ps`), the pulses that any of the four lost or gained, each half's code arrival at its PI's retiming flops and its setup and hold against that PI's captures, the register's input margins against each half's clock, and the launch delays.

Two more runs restart the lane. One asserts rst_n for three clk_d periods at 0, 120 and 240 degrees of clk_d while both PIs run at data code 40, each clear 3 words after the one before. The other sets both port latches of every mixer to mid-rail by `.ic`, with the clear held off and the reference clocks starting at 0.5 ns, which is as close to a stopped mixer as the circuit allows: the ports resolve within 0.2 ns and the PI runs on by itself. Each case prints the words from the release, or from the clocks' start, until clk_d, clk_db, clk_word and both register clocks run at their rates and both register halves hold their codes, and `pi_restart_words` is the worst. It runs at a 4 ps step with the quadrant clocks from behavioural sources, as the PI table has them, and prints `cpu_minutes`.

| Glitch bench (schematic, seed 1, CI run of commit 7efa64f) | tt | ss | ff |
|---|---|---|---|
| Period error, worst of clk_d and clk_e, boundary steps (row at most 8 ps) | 3.41 ps | 4.81 ps | 3.07 ps |
| Period error, worst of clk_db and clk_eb, boundary steps (row at most 8 ps) | 4.35 ps | 6.24 ps | 2.15 ps |
| Largest period change of any step (row at most 16 ps) | 9.8 ps | 8.1 ps | 12.4 ps |
| Pulses lost or gained (row 0) | 0 | 0 | 0 |
| Restart after a clear, worst of three phases (row at most 4 words) | 1.47 words | 1.37 words | 1.46 words |
| Restart from the mid-rail port state, clear held off | 0.82 words | 0.86 words | 0.80 words |
| Data code setup and hold at the data PI (rows at least 25 ps) | 169.7, 62.4 ps | 129.2, 93.9 ps | 191.8, 45.0 ps |
| Edge code setup and hold at the edge PI (rows at least 25 ps) | 167.2, 65.3 ps | 124.3, 99.8 ps | 189.9, 45.6 ps |
| CPU-minutes | 13.59 | 13.02 | 14.39 |

Until commit 3844cc3 the four quadrant clocks of every glitch deck were PULSE sources, whose corners cut the simulator's step, and the bench cost 17.76, 16.49 and 19.47 CPU-minutes in the CI run of commit f1e5527. Behavioural sources with the same trapezoid, as the PI table has, lie within 1.2 ps of a 2 ps run on every clock edge over the first 15 ns at tt, and brought it to 13.59, 13.02 and 14.39 in the CI run of commit 7efa64f, and to 12.5, 11.6 and 13.0 outside CI with four glitch runs at once. That is over the 13 CPU-minutes of the bench's budget line at all three corners in that run, while the clean-clone CI run of commit fd6a179, with the same benches and nothing else running, gave 11.75, 11.32 and 12.56 (127.6 CPU-minutes for the whole run, 28 minutes). The line is not held from run to run, so glitch_cost stays in `signoff/pending`.

All eleven sign-off runs start together on the 8 cores, and `.ci/run` prints the CPU minutes of the whole run and each bench's own. The CI run of commit 7efa64f (clean clone, empty HOME, with Debian's Python 3.13 first on PATH, so that `make setup` built the virtual environment on it, and nothing else running) passed 1,061 tests and ended in SIGNOFF OPEN with 41 of 42 rows passed and all four faults caught, in 30 minutes and 142.1 CPU-minutes, against budgets of 45 minutes and 160 CPU-minutes. In it the blocks bench cost 4.78, 4.83 and 5.00 CPU-minutes at tt, ss and ff (budget 9), the glitch bench 13.59, 13.02 and 14.39 (budget 13), the lane 3.67, 3.35 and 5.34 CPU seconds a bit (budget 7), and the flow 8.74 CPU-minutes. The CI run of commit f1e5527, with the glitch decks on PULSE sources and the ripple-path edge code clock, took 29 minutes and 151.5 CPU-minutes, with the glitch bench at 17.76, 16.49 and 19.47 CPU-minutes. Runs of the same work have differed by 20%, so figures from different runs compare only loosely. The glitch bench's overrun stands in `signoff/pending`, and the whole run stays within its budget.

## Studies

Three sweeps run outside CI, and their tables are committed in `doc/studies/` with the runs and the commit that made them. The wire-load and crossed-corner studies run the blocks and lane benches through `signoff sim`, so each figure is judged by the same rows as in CI, and the tables hold every figure, failures included.

| Command | What it runs | Table |
|---|---|---|
| `make wireload` | tt, ss and ff as locked, and again with every estimated wire load doubled (`--at wscale=2`), because nothing analog is drawn on ASAP7 and doubled loads stand in for the layout | `doc/studies/wireload.md` |
| `make cross` | the locked corners, then the crossings the specification's ranges allow: ss at −40 °C, ff at 0.665 V and 125 °C, ss with `rscale` and `cscale` at 0.8, and ff with both at 1.2 | `doc/studies/cross.md` |
| `make far-end` | the far-end limit at tt, ss, ff and the four crossings from an operating point, the trim ladder and the noise runs, two simulations at once | `doc/studies/far_end.md` |
| `make calibration` | the lane's offset run at tt with the far end quiet and at a 10 mV DC differential, beside an operating point of the far end, channel, termination and CTLE, and the largest far-end differential during calibration that keeps the residual within its row | `doc/studies/calibration.md` |
| `make pairs` | both PI tables at ss over mismatch seeds 1 to 10, with each sign judged on its own: the mean and sigma of each seed's median, of its most positive and of its most negative code, and each code's largest distance from its seed's median | `doc/studies/pairs_ss.md` |
| `make contributions` | the data PI table at ss over mismatch seeds 1 to 10 with the mismatch of one device group on at a time, each device keeping its own draw, on copies of the netlists | `doc/studies/contributions_ss.md` |
| `make studies` | the first three, from one run at the locked corners | those three |

The runs of `make wireload` and `make cross` start together, and `build/venv/bin/python -m rowlock.studies table NAME` writes a table again from the runs under `build/studies/`. It fails when the runs come from different commits. `build/venv/bin/python -m rowlock.studies adopt baseline --from FOLDER --command TEXT --exit N` takes a whole signoff run of the same commit as the run at the locked corners, so that a release run need not be repeated.

The wire-load table was made at commit 86b235e, with both runs through `signoff sim`, on the two-mixer PI and the switch-first trim. With every wire load doubled the lane carries PRBS7 with no error at tt, ss and ff, every word bit traces to its own slicer, and the model's sampling instants lie within 0.043 UI of the transistor eye centre. The trim LSB stays within 11.5 to 13.16 mV with doubled loads (10.54 to 12.30 mV as locked), so +7 LSB covers at least 4.43 sigma of the combined offset, and none of 1,000 drawn lanes ends in cal_timeout. The slicer resolves 20 mV in 57.6 ps at ss against 60. At ss both PI tables step out of order around codes 24 and 56 (largest edge step 18.95 ps, smallest −9.22 ps), and the pair spacing reaches +21.23 ps there, while tt and ff hold every PI row. A table of codes 20 to 28 shows why: the second mixer's retiming latches are open only while second_fclk is high and fclk is low, 91 ps at ss as locked and 63 ps with doubled loads, and at the step from 23 to 24, where all four count bits flip, the slowest latch output needs about 74 ps, so with doubled loads the second mixer runs a cycle on the wrong count. These misses stand in `signoff/pending` (wire_loads:pi_steps and wire_loads:pi_pair_spacing), with the repair not built. The glitch bench at ss with doubled wire loads, run on its own through `signoff sim` on the same circuits, found the edge code landing on the edge PI's capture (11.8 ps of setup against 25) and 16 pulses slipped, because the word stage's ripple path that clocked the register's edge half slowed by about 45 ps. With that half retimed on clk_e the same run gives 84.1 ps of edge setup and 134.7 ps of hold with no pulse slipped, and every restart case runs again within 1.39 words (commit 3844cc3). The far-end run finds that 0.762 of a far-end differential reaches the CTLE output at tt (schematic).

The calibration table was made at commit 89a4d98, before the word order was corrected, which moved the model's d1 slot one UI before d0 in each word, and on the one-mixer PI and the old trim, and it has not been run again since. The crossed-corner table was made again at commit 3844cc3, on the two-mixer PI with the edge code half retimed on clk_e. The pair and contribution tables were made on the two-mixer PI, at commits fb13ad2 and 1d99b98. Over 10 mismatch seeds at ss each seed's median spacing has a sigma of 1.85 ps for the data pair and 1.84 ps for the edge pair, and every code lies within +1.93 and −2.67 ps of its own seed's median, so a centring of each lane's median would hold both pairs within ±4 ps. No device group dominates the spread: the seed medians' sigma is 0.96 ps from the legs, 0.88 ps from the port shapers, 0.87 ps from the restore and clock stages, 0.69 ps from the clock buffer and under 0.15 ps from each other group.

At the four crossings (ss at −40 °C, ff at 0.665 V and 125 °C, ss with the passives at 0.8 and ff with them at 1.2) the lane carries PRBS7 with no error and every row of the blocks and lane benches holds (crossed-corner study at commit 3844cc3, schematic and model). The edge pair reads +2.14, +1.21, +3.19 and +1.32 ps there and the data pair −2.49, −2.70, −2.85 and −2.52 ps, the lane's model sampling instant of the worse data slicer lies 0.0115, 0.0155, 0.0173 and 0.0437 UI from the transistor eye centre, and the model locks within 672 to 768 UI and recovers from idle in 16 UI at each. On the one-mixer PI (commit 89a4d98) clk_db rose up to 15.2 ps late at ss with the passives at 0.8, and the sampling instant of d1 lay 0.113 UI late there.

## The logic

The logic bench (`tests/logic/`) runs cocotb on Icarus around the model with its typical parameters. Its cases are calibration, wait for data, acquisition and tracking at +100 and −100 ppm, a slicer beyond the trim range that must end in cal_timeout, a quiet line that must end in lock_timeout, offsets half an LSB inside each end of the trim range, data that arrives 100 words after calibration, an all-zero stream, no data_present at all, every quadrant boundary and the wrap crossed at +100 ppm, and the model's sequencer and loop against the RTL word by word over 2,000 words (50 acquire, 1,544 track and 403 idle), with an early idle in acquire, an idle at idle_ready and an early idle 100 words after the resume. Idle cases drive 0 V differential through the residual offsets and slicer noise while the far end is stopped: the idle bit set 0, 2 and 8 words after the far end stops at +100 and at −100 ppm, as soon as idle_ready reads 1, and idle entered at a peak of the integral's ripple. Six more set the idle bit early, in the word that stops the far end, at +100 and −100 ppm: 100 words after a resume, 16 words into the first tracking and 16 words into acquire. Each checks the state, idle_ready, idle_early and the frequency register through the register port, and that errors end within 256 UI after the far end resumes or, where idle returns to acquire, that the lane locks again within 2,000 UI with no time-out. Every case also checks that no word moves the code by more than 2. The acquisition case at +100 ppm writes `training_trace.csv` (state, trims and codes a word) into the bench's folder. The reset test drives every input unknown before reset and counts the unknown outputs after it.

| Address | Register | Access | Bits |
|---|---|---|---|
| 0x0 | control | read and write | [0] enable, [1] data_present, [2] idle |
| 0x1 | status | read, a write clears idle_early | [2:0] state, [3] cal_done, [4] cal_timeout, [5] data_timeout, [6] lock_timeout, [7] locked, [8] idle_ready, [12:9] trim at an end of its range, [13] idle_early |
| 0x2 | trims | read | [3:0] d0, [7:4] d1, [11:8] e0, [15:12] e1, two's complement |
| 0x3 | codes | read | [5:0] pid, [13:8] pie |
| 0x4 | frequency | read | loop integral in 2^−10 code a word, two's complement, and the held mean while idle |
| 0x5 | phase | read | phase accumulator, 6.10 fixed point |
| 0x6 | errors | read, a write clears | PRBS7 checker errors while tracking, saturating |

The states are 0 reset, 1 calibrate, 2 wait for data, 3 acquire, 4 track, 5 idle and 7 failed. Calibration settles each code for 4 words and counts 64 decisions. It takes the even bits of each data and edge word from d1 and e1 and the odd bits from d0 and e0, the order in which the demultiplexer delivers them. Acquire uses a proportional step of 2 codes and an integral step of 1/32 code a vote, and track 1/2 and 1/256. The code change is clamped to 2 codes a word. The phase, the integral, pid and pie update on the falling edge of clk_word. The lane's code register takes pie on the next rising edge of its edge clock, which follows clk_word's own edge through the divider's word stage, and pid on the next rising edge of clk_d after that, so each half changes clear of its own PI's captures. A code reaches the PI 3 words after the oldest decision of its word. The register clears to code 0 under the logic's reset, so both PIs and clk_word run before the logic's first codes load. The model's loop and the RTL harness of the logic bench take the codes through the same register stage.

The link layer waits for idle_ready and sets the idle bit no later than the word in which the far end stops. idle_ready is set at the end of the 512th tracking word in a row and cleared in any other state, and a write that sets the idle bit moves acquire or track to idle on its own rising edge, so the vote of the next word is blocked. While tracking, a 19-bit register holds 64 times a running mean of the integral with a weight of 1/64 (mean += integral − held, where held is the mean rounded to whole LSBs), so no history is kept. In idle both gains are zero, so the vote selects nothing, the integral is loaded with the held mean, and the phase advances by it every word. Clearing the bit returns to track, and the 512-word count starts again, because the mean is learned only while tracking. A request while idle_ready is low is taken all the same and sets idle_early, which a write to status clears. Once the lane has tracked 512 words in a row since acquire, which a return from idle keeps, such an idle holds the mean and returns to track. Before that the mean still carries the acquire integral, so clearing the bit returns to acquire with a new lock timer and clears locked. The model's row idle_recovery enters idle at 128 instants at each of +100 and −100 ppm, from word 513 of tracking (the earliest allowed) on, holds it for 1 µs with the far end stopped and measures when errors end after the far end resumes.

`make synth` maps the logic to 2,793 cells of the kit (372.6 µm²) with no latch (CI run of commit 7efa64f).

### The flow

`make flow` (`python3 -m rowlock.flow`, the sign-off bench `flow`) takes rowlock_logic through the kit's stock OpenROAD flow for ASAP7 to a routed design in `build/flow/`, one step at a time, and prints each step as it goes. Synthesis runs at the slow corner with the adders left to ABC, and the flow repairs timing at both the slow and the fast library corners, again after the clock tree with the ports' constraints read once more. The constraints in `flow/rowlock_logic.sdc` are in ps, with clk_word at 1,984 ps, because a 2-code step shortens one clk_word period by 7.8 ps. pid and pie leave on the falling edge and are captured by the code register on the next rising edge, and dword and eword are timed from both edges of clk_word and captured half a word later, so both are half-word paths. A hook before the floorplan sets dont_touch on the 105 bits of the loop's three outcome nets (loop.rise, loop.hold and loop.fall), and the bench fails unless the synthesised netlist and the routed design hold every one of them with a driver. The flow joins the power rails with a V1 cut every 0.54 µm and leaves half of each layer's tracks to detailed routing. It keeps the complex AND-OR cells (AO221, AO32, AO33, OA221, OA222, OA33, OR5 and AND5) out of synthesis, because the router reached their pins worst. It skips the routability passes of global placement and the repair after global routing, and it runs on one core, where its steps cost less CPU time than on two.

The bench then times the routed design with OpenSTA, with the slow and the fast libraries loaded one corner at a time and a 5% derate (0.95 early and 1.05 late) applied to both. It reads the derate back from the clock tree delays at every register clock pin, and it fails on a missing tool, a failed step, a time-out, or a report section or number that it cannot read.

| Figure (routed, flow bench of the CI run of commit 7efa64f) | Value |
|---|---|
| Cells after routing, tap and tie cells included | 3,676 (421.9 µm²) |
| Routing violations | 0 |
| Derate | 5.0% |
| Cost | 8.73 CPU-minutes on one core, beside the other benches of that run (26.1 in the CI run of commit bb9dfc0 on two cores) |

| Corner | Check | Slack |
|---|---|---|
| slow | setup | 27.6 ps |
| slow | hold | 27.7 ps |
| fast | setup | 405.5 ps |
| fast | hold | 20.3 ps |

In `signoff run --release` at commit f371fa1 the worst slow setup path ran from deserializer.data_word[8] to loop.pie[3], the half-word path through the vote, with 44.8 ps. The idle state added 431 cells after synthesis and took 11 ps of the slow setup slack (55.8 ps before it). Its first form gated the votes after the select and left 35.8 ps, so in idle the loop now sets both gains to zero, which leaves all three outcomes equal and puts no gate on the vote path. The flow costs more than the 15 CPU-minutes that it shares with the logic bench, and before the idle state detailed routing took about 16.6 of its 24.2 CPU-minutes, so its cost stands in `signoff/pending`.

## Planted faults

Four faults are planted by `signoff run` in a copy of the project, each from a patch in `tests/faults/` whose first lines say that it is a deliberate test bug, and each must turn a passing row into a failing one. None needs a build step, because the benches read the netlists and the RTL directly.

| Fault | Patch | Row that must fail | Without | With (confirming run, schematic unless marked) |
|---|---|---|---|---|
| The slicer's clocked tail has 6 fins instead of 16 | `slicer_small_tail.patch` | slicer_resolve at ss (blocks bench) | 47.8 ps | 67.3 ps, limit 60 (CI run of commit 7efa64f) |
| Both CTLE load resistors carry the termination's 50 Ω instead of 740 Ω | `ctle_termination_load.patch` | idle_recovery (blocks bench, model) | 16 UI at tt, ss and ff | 656 to 976 UI at tt, ss and ff, 976 at tt, limit 256 (CI run of commit 7efa64f) |
| Calibration advances a trim on the word where the slicer first passes half, so it keeps the code one above its first crossing | `calibration_late_code.patch` | logic_failures (logic bench) | 0 | 6 of 19 cases fail (CI run of commit 7efa64f) |
| Calibration takes the even bits of each word for d0 and e0, where the demultiplexer puts the d1 and e1 decisions | `calibration_slot_order.patch` | logic_failures (logic bench) | 0 | 15 of 19 cases fail (CI run of commit 7efa64f, RTL on the model) |

The model-row fault was chosen from the margin of the lock row and shown on the model before it was planted. A CTLE load resistor at a tenth of its value (74 Ω) is not caught: the model's lock time stays at 832, 1,088 and 768 UI at tt, ss and ff, and only the two stretch rows miss at ss. With 50 Ω the CTLE's DC gain falls to −25.3 dB at ss and the model's eye closes to about 20 mV. Lock then took 2,608 UI at ss in the release run of commit f371fa1, but the model's lock takes 1,712 UI there now, under the row, so the fault names the idle recovery row, which it breaks at every corner (design failures). A tail of 4 or 5 fins slows the slicer further, but then a mismatch sample stayed undecided at the first clock edge and the blocks bench stopped before it printed the resolve time, which is a crash and not a catch, so the patch uses 6 fins. The slicer benches now leave out their power-up edge, at which the 6-fin tail itself stopped the trim ladder once (design failures). Whether the smaller tails stopped at that edge was not checked, and they were not tried again.

The sign-off runs the CTLE fault's blocks bench at all three corners and the slicer fault's at ss, and every fault runs in every sign-off run, CI included. In the CI run of commit 7efa64f the four faults took 273 s of wall time. The fault in the layout study is not built, because no layout of rowlock is drawn on ASAP7, so there is no layout in which to plant it.

## Release check

`signoff run signoff/rowlock.toml --release` was run on a clean clone of commit f371fa1 with nothing else running on the 8 cores but two runs of the project's tests, of about 5 CPU-minutes together. It took 79 minutes and 318.6 CPU-minutes (user and system time of the command and its children) and ended in SIGNOFF FAIL, as it must while anything is open. It listed the following:

| Check | Result | What it listed |
|---|---|---|
| lock | pass | the locked limits equal the project's copy |
| rebuilt | pass | the channel ladder equals the one just built |
| spec | 29 of 32 rows pass, 1,882 s | model_sampling_offset (0.187 UI at ss against 0.1), pi_data_pair_spacing (28.65 ps at ss against ±4) and pi_edge_pair_spacing (23.55 ps at ss against ±4), which a normal run shows as open |
| faults | 3 of 3 caught, 2,848 s | calibration_late_code by logic_failures (6 cases), slicer_small_tail by slicer_resolve (63.1 ps at ss against 60), ctle_termination_load by lock_time (2,608 UI at ss against 2,000; 1,024 and 960 UI at tt and ff) |
| logic, liberty, arcs, reference, goals | not applicable | no Liberty view and no bounded goal |

The three rows follow from the one-mixer PI's clock pair, whose seven attempts are in the design failures. Every other open item of `signoff/pending` is the project's own and is not judged by signoff. In this run the blocks bench cost 34.2, 32.7 and 35.2 CPU-minutes at tt, ss and ff, the lane 5.53, 5.17 and 5.93 CPU seconds a bit, and the flow 31.6 CPU-minutes; each runs beside the seven other sign-off runs. The configuration doubles signoff's time-outs (`patience = 2`): an earlier release run, of commit 89a4d98 beside the wire-load study, passed the one-hour fault time-out before the CTLE fault's ff blocks run ended. At that commit the two circuit faults ran only in the release check, because each reran the whole blocks bench with the glitch run in it. Now the glitch run is its own bench and both circuit faults run in CI.

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | leaf blocks and the lane top level |
| `benches/` | plain ngspice block benches |
| `channel/` | stripline equations, ladder generator and the generated ladder |
| `rowlock/` | runner, benches, measurements and model |
| `rtl/` | receiver logic in SystemVerilog and its synthesis script |
| `flow/` | the logic's OpenROAD configuration, constraints and timing scripts |
| `signoff/` | locked limits, the configuration and the pending list |
| `tests/` | pytest tests; `tests/logic/` holds the logic bench, `tests/cases/` the inputs the project writes and `tests/faults/` the planted faults |
| `doc/` | datasheet and its source, design review, failures, study tables and plots |
