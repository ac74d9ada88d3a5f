# rowlock

rowlock is an 8 Gb/s NRZ receiver slice for a die-to-die port on an organic package, designed on the ASAP7 predictive FinFET kit at 0.70 V ±5% from −40 to 125 °C. The pads feed a 100 Ω termination and a source-degenerated CTLE. Four StrongARM slicers, clocked at half rate, take data and edge samples, and each has a 4-bit capacitive offset trim. Two 6-bit phase interpolators with clock buffers place the data and edge clocks from quadrature 4 GHz clocks, and CMOS demultiplexers bring both sample streams down to 8-bit words at 1 GHz. Every clock block is CMOS with no static current, so only the CTLE and its bias draw standing current.

```
 rxp,rxn ── rx_term ── ctle ──┬── slicer d0 (clk_d)  ─┐
 (pads)     100 Ω,150 fF  cal ├── slicer d1 (clk_db) ─┴─ demux data ── dword[7:0]
                              ├── slicer e0 (clk_e)  ─┐
                              └── slicer e1 (clk_eb) ─┴─ demux edge ── eword[7:0]
 ck0,ck90,ck180,ck270 ─┬─ pi data ── clkbuf ── clk_d, clk_db ── clkdiv ── clk_2g, clk_1g, clk_word
  (4 GHz)              └─ pi edge ── clkbuf ── clk_e, clk_eb
 bias ── ctle tails         pid[5:0], pie[5:0], trims 4 × [3:0], cal
```

The circuits are hand-written ngspice netlists in `circuits/`, one block a file, sized from the gm/ID and inverter delay tables that `make tables` builds. The lane's top level is `circuits/top/rowlock_lane.spice`. The receiver logic in `rtl/` runs on clk_word at 500 MHz: a 1:2 stage on both edges of clk_word, a sequencer with time-outs, slicer offset calibration, a second-order bang-bang loop, a PRBS7 generator and checker, and a register block. The Python link model in `rowlock/` gives each block a class with COM-style parameters taken from block simulations at the corner, and the logic trains the lane's trims and PI codes on it.

## Results

The lane figures below come from the lane bench (`python3 -m rowlock.lane lane`) in the baseline of the studies run of commit bf87f3d, which runs the blocks and lane benches at tt, ss and ff through `signoff sim` as CI does, with the lane's own mismatch sample. All are schematic figures unless marked as model. The trims and PI codes are those that the RTL found on the model of the same corner.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| PRBS7 bit errors, transistor lane | 0 of 136 bits | 0 of 144 bits | 0 of 136 bits | 0, at least 127 bits |
| Eye height at the slicer input, 0.45 UI window | 255.6 mV | 265.8 mV | 216.7 mV | at least 60 mV at ss |
| Horizontal eye at the slicer input | 0.938 UI | 0.914 UI | 0.949 UI | |
| Horizontal eye (model) | 0.932 UI | 0.908 UI | 0.952 UI | |
| Model against transistors, eye width | 0.65% | 0.65% | 0.33% | at most 20% |
| Model sampling instant from the transistor eye centre | 0.028 UI | 0.021 UI | 0.011 UI | at most 0.1 UI |
| Edge samples that differ from the held data | 0 of 67 | 0 of 72 | 0 of 67 | 0 |
| Lane energy from its supply | 0.139 pJ/bit | 0.115 pJ/bit | 0.171 pJ/bit | at most 1.2 pJ/bit at tt |
| Clock input energy from the four ck sources | 0.00090 pJ/bit | 0.00079 pJ/bit | 0.00102 pJ/bit | |
| clk_db and clk_eb late of half a period, lane's own sample | 7.7 and 8.4 ps | 25.4 and 27.9 ps | 3.3 and 3.6 ps | |
| RTL trims (d0, d1, e0, e1) | −2, −1, +2, −1 | −2, −1, +2, −1 | −2, −1, +2, −1 | |
| Data and edge PI codes, RTL | 52, 4 | 12, 28 | 58, 10 | |

![Lane eye at tt](doc/img/lane_eye_tt.png)

The PI makes clk and clkb from one mixer, so its duty follows the mixer's PMOS and NMOS legs, and clk_db rises up to 25 ps late of half a period at ss. The model takes the clkb skew of each pair into the d1 and e1 sampling instants, from the PI table run in the blocks bench and from the offset run in the lane bench. The block figures and the model rows at every corner are in the rowlock datasheet draft, and the register map is in the section on the logic below. The plots in `doc/img/` come from the CI run of commit 949af24, before the PI, demultiplexers and divider were written anew: the lane eye at tt from the lane bench, and the model's statistical eye and bathtub at tt from the blocks bench. The channel's loss comes from its analytic model.

![Statistical eye at tt](doc/img/stat_eye_tt.png)

![Bathtub at tt](doc/img/bathtub_tt.png)

![Channel loss](doc/img/channel_loss.png)

A figure marked schematic comes from a transistor simulation of the netlists in `circuits/`. A figure marked model comes from the Python link model. Nothing in this tree is extracted from a layout. A transient run proves no low error rate, because ngspice's devices are silent in transient: each error count states how many bits were compared.

## Running

You need ngspice 45 with the kit's OSDI models under `$PDK_ROOT/asap7`, Icarus Verilog 13, Yosys with `read_slang`, Python 3.11 with pip, and the `signoff` command. `signoff` is the project's sign-off tool, and the project needs it: only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Carry PRBS7 through channel and transistor lane at the typical corner:

```
make lane
```

Run the tests and the whole sign-off, which is what CI runs:

```
make test
```

Both commands first install the pinned Python packages of `requirements.txt` (NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb) through `make setup`, and then build the tables and the channel ladder. `make lane CORNER=ss` runs another corner. The lane prints each step and its simulated time as it goes and writes its run folder, logs and eye plot under `build/runs/CORNER/`. `make plots` copies the newest lane eyes, statistical eyes and bathtubs from `build/` into `doc/img/`, and nothing else writes to the committed tree.

| Command | What it runs |
|---|---|
| `python3 -m rowlock.lane lane --corner tt` | the lane bench of the sign-off at one corner |
| `python3 -m rowlock.blocks --corner tt` | the blocks bench at one corner, in `build/blocks/CORNER/` |
| `python3 -m rowlock.lane train --case tests/cases/train_slicer_in_range.json` | the lane's training step alone, on the nominal model with a case's fields |
| `make logic` | the logic bench and the reset test in Icarus |
| `make synth` | Yosys maps the logic to the kit's cells, fails on a latch and prints the cell count |
| `python3 -m rowlock.rtl train PARAMS.json --out RESULT.json` | the RTL trained on the model of a parameter file |
| `python3 -m rowlock.ctle ac --corner tt` | CTLE DC gain, peaking at 4 GHz, zero, output common mode, power |
| `python3 -m rowlock.ctle offset --corner tt --samples 30` | CTLE output offset sigma over fixed seeds |
| `python3 -m rowlock.slicer resolve --corner ss` | slicer resolve time for 20 mV, power, input capacitance |
| `python3 -m rowlock.pi table --corner tt` | PI absolute delay table, steps, turns |
| `python3 -m rowlock.demux --corner tt` | demultiplexer word errors, power, with `--pins` the charge of the word-load stand-in against the whole kit flop |

## The lane bench

`python3 -m rowlock.lane lane` is the signed-off lane bench. At each corner it reads the header and the leaf netlists that `signoff` hands it in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and it fails unless every leaf is a transistor netlist with mismatch on each device. It then does the following:

1. It runs the block benches that the model needs at the corner (CTLE AC and noise, the data PI table at nominal devices, the slicer sampling delay, the trim LSB from the end codes and the slicer noise estimate), and fits the CTLE in magnitude and phase.
2. Beside them, it runs the whole lane with the far end quiet at its 0.50 V common mode and `cal` high, and steps every slicer's trim upward from −8 as calibration does. The code at which each slicer turns to ones gives its offset to within half an LSB, and the model takes the middle of that interval. The same run times clk_d and clk_e from the ck0 pin at codes 0 and 16 under the lane's own loads and mismatch, and the PI table is moved onto those delays.
3. It runs the RTL in Icarus around the model of the corner, through calibration, wait for data, acquisition and 256 words of tracking. It stops with an error unless the RTL ends in tracking with no time-out, and prints the state, the flags, the trims and the codes.
4. It carries PRBS7 through the transmitter, the channel and the lane with the RTL's trims and the mean data code of its last 64 tracking words, reads the words at the kit flip-flops' clock, and compares them with the bits sent. The mean is taken on the unwrapped phase accumulator and wrapped afterwards, because codes that straddle 63 and 0 would otherwise average half a UI away.
5. It compares the model with the transistors on the eye width and on the distance of the model's sampling instant from the transistor eye centre, and prints the energy from the lane's supply and, beside it, the energy that the four quadrature clock sources deliver into the ck pins (`clock_input_pj_per_bit`).

Each lane run starts from a 200 ps supply ramp rather than an operating point, because the latches and dividers leave the operating point ambiguous, and the CTLE bias starts at its own operating point. The simulator's step is held to 2 ps at most, because steps of 2.5 ps and more stalled during a bench clock edge at ff. Where a run stalls, it is repeated at 1 ps, and the stalled log is kept beside the new one. The runs use the KLU solver.

The lane's mismatch sample is drawn from seed 1, the header's own seed, with 8 mV sigma on every device. Both lane runs expand the same instances in the same order and print the same three draws, and the command fails if they differ.

The lane holds 1,150 devices: two PIs of 292, two demultiplexers of 164, a divider of 36, four slicers of 39 and the rest, and it loads its word outputs with the D and CK pin stages of the kit flip-flop (8 devices each, and 0.13 fF for the rest of the master latch on its inner node, within 0.5% of the whole flop's charge on both pins). It costs 4.2, 3.9 and 4.3 CPU seconds a simulated bit at tt, ss and ff, its own block runs included (the CI run of commit 187c57a), within the budget of 5. The figure grows with the load on the machine: it was 5.1, 4.7 and 5.4 s in the studies run of commit bf87f3d, where ten sign-off runs shared the 8 cores. The ff lane used to stall at 2 ps, because the inner node of the load stand-in floated, and it now runs through at 2 ps.

## The blocks bench

`python3 -m rowlock.lane blocks` runs at tt, ss and ff under `signoff`. It runs the CTLE AC, noise and offset benches, the slicer residual offset over 20 mismatch samples with the calibration rule, the slicer resolve time, trim LSB, sampling delay, aperture and noise estimate, both PI tables over 64 codes with mismatch (the edge PI draws its own sample from seed 2), and the PI glitch run. It then builds the model of the corner from those runs and prints the model's rows: the lock time over 1,000 random start phases at +100 ppm and 1,000 at −100 ppm, the jitter tolerance at 10 MHz, the statistical eye and the timing and voltage budgets. Its error rates are estimates, printed with the noise and jitter they assume (clock and transmitter random jitter of 0.4 and 0.3 ps rms are assumptions). It costs 11.9, 11.9 and 12.3 CPU-minutes at tt, ss and ff in the CI run of commit 187c57a, against a budget of 10, so its cost stands in `signoff/pending`. With one lane run beside it, it cost 9.7 at ss (`signoff sim` with the code of commit f382516), of which the two PI tables and the glitch run took about 6.8 and the 20 slicer samples about 2.1. Its last figure is `cpu_minutes`. The PI and slicer decks run on KLU. The slicer benches find each threshold by a successive-approximation search: a bench source follows the slicer's own decisions and halves its step each cycle, so a sample's calibration and residual take 12 cycles. All seven sign-off runs start together on the 8 cores, and `.ci/run` prints the CPU minutes of the whole run: that CI run took 19 minutes and 85.6 CPU-minutes in all.

## Studies

Two longer sweeps run outside CI, and their tables are committed in `doc/studies/` with the runs and the commit that made them. Each runs the blocks and lane benches through `signoff sim`, so each figure is judged by the same rows as in CI, and the tables hold every figure, failures included.

| Command | What it runs | Table |
|---|---|---|
| `make wireload` | tt, ss and ff as locked, and again with every estimated wire load doubled (`--at wscale=2`), because nothing analog is drawn on ASAP7 and doubled loads stand in for the layout | `doc/studies/wireload.md` |
| `make cross` | the locked corners, then the crossings the specification's ranges allow: ss at −40 °C (slow and cold, where FinFETs at 0.665 V are slowest), ff at 0.665 V and 125 °C, ss with `rscale` and `cscale` at 0.8, and ff with both at 1.2 | `doc/studies/cross.md` |
| `make studies` | both, from one run at the locked corners | both |

All runs start together, and `python3 -m rowlock.studies table NAME` writes a table again from the runs under `build/studies/`. It fails when the runs come from different commits.

The runs of commit bf87f3d found the following. Every sign-off run of both studies exits 1, because the idle_recovery row is not built yet; the tables give every other row and figure. With doubled wire loads every block row holds at tt, ss and ff (largest PI step 7.8 ps, glitch 7.2 ps and slicer resolve 52.0 ps at ss), and the lane carries PRBS7 with no error at every corner. The model's jitter tolerance and timing margin at ss fall to 0.30 UIpp and 0.215 UI, at and just inside their limits of 0.3 and 0.2, because clk_db and clk_eb rise 33.6 and 27.6 ps late there (blocks bench). The model's sampling instant lies 0.148 UI from the transistor eye centre at ss, against 0.1, because with that skew the loop has a band of phases in which the e0 and e1 votes cancel. At the crossings the lane carries PRBS7 with no error and every lane row holds, and the PI glitch run gives 11.1 ps at ff, 0.665 V and 125 °C and 11.4 ps at ff with the passives at 1.2, against 8. Both misses stand in `signoff/pending` with their figures, and the design failures give their causes and the attempts made.

## The logic

The logic bench (`tests/logic/`) runs cocotb on Icarus around the model with its typical parameters. Its cases are calibration, wait for data, acquisition and tracking at +100 and −100 ppm, a slicer beyond the trim range that must end in cal_timeout, a quiet line that must end in lock_timeout, offsets half an LSB inside each end of the trim range, data that arrives 100 words after calibration, an all-zero stream, no data_present at all, every quadrant boundary and the wrap crossed at +100 ppm, and the model's loop against the RTL word by word over 2,000 words. Every case also checks that no word moves the code by more than 2. The reset test drives every input unknown before reset and counts the unknown outputs after it.

| Address | Register | Access | Bits |
|---|---|---|---|
| 0x0 | control | read and write | [0] enable, [1] data_present, [2] idle (reserved) |
| 0x1 | status | read | [2:0] state, [3] cal_done, [4] cal_timeout, [5] data_timeout, [6] lock_timeout, [7] locked, [8] idle_ready (reserved), [12:9] trim at an end of its range |
| 0x2 | trims | read | [3:0] d0, [7:4] d1, [11:8] e0, [15:12] e1, two's complement |
| 0x3 | codes | read | [5:0] pid, [13:8] pie |
| 0x4 | frequency | read | loop integral in 2^−10 code a word, two's complement |
| 0x5 | phase | read | phase accumulator, 6.10 fixed point |
| 0x6 | errors | read, a write clears | PRBS7 checker errors while tracking, saturating |

The states are 0 reset, 1 calibrate, 2 wait for data, 3 acquire, 4 track and 7 failed, and 5 is kept for idle. Calibration settles each code for 4 words and counts 64 decisions. Acquire uses a proportional step of 2 codes and an integral step of 1/32 code a vote, and track 1/2 and 1/256. The code change is clamped to 2 codes a word. The phase, the integral, pid and pie update on the falling edge of clk_word, so a code reaches the PI 2.5 words after the oldest decision of its word. `make synth` maps the logic to 2,374 cells of the kit (323.6 µm²) with no latch. The OpenROAD flow is not built yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | leaf blocks and the lane top level |
| `benches/` | plain ngspice block benches |
| `channel/` | stripline equations, ladder generator and the generated ladder |
| `rowlock/` | runner, benches, measurements and model |
| `rtl/` | receiver logic in SystemVerilog and its synthesis script |
| `signoff/` | locked limits, the configuration and the pending list |
| `tests/` | pytest tests; `tests/logic/` holds the logic bench and `tests/cases/` the inputs the project writes |
| `doc/` | design review, failures and plots |
