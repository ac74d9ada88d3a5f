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

The circuits are hand-written ngspice netlists in `circuits/`, one block a file, sized from the gm/ID and inverter delay tables that `make tables` builds. The lane's top level is `circuits/top/rowlock_lane.spice`. The receiver logic (1:2 stage, sequencer, calibration, clock recovery, PRBS7 and registers) and the link model's training loops are not built yet, and every part still missing is listed in `signoff/pending`.

## Results

The lane figures below come from the lane bench (`python3 -m rowlock.lane lane`) in one `signoff run signoff/rowlock.toml` made by `.ci/run` on a clean clone of commit a4364ad, with the lane's own mismatch sample. All are schematic figures unless marked as model.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| PRBS7 bit errors, transistor lane | 0 of 144 bits | 0 of 144 bits | 0 of 144 bits | 0, at least 127 bits |
| Eye height at the slicer input, 0.45 UI window | 257 mV | 266 mV | 218 mV | at least 60 mV at ss |
| Horizontal eye at the slicer input | 0.938 UI | 0.913 UI | 0.951 UI | |
| Horizontal eye (model) | 0.938 UI | 0.905 UI | 0.960 UI | |
| Model against transistors, eye width | 0.01% | 0.88% | 0.87% | at most 20% |
| Model sampling instant from the transistor eye centre | 0.061 UI | 0.080 UI | 0.014 UI | at most 0.1 UI |
| Edge samples that differ from the held data | 0 of 72 | 0 of 72 | 0 of 72 | 0 |
| Lane energy | 0.128 pJ/bit | 0.102 pJ/bit | 0.136 pJ/bit | at most 1.2 pJ/bit at tt |
| Trim codes kept (d0, d1, e0, e1) | −2, −1, +2, −1 | −1, −1, +2, −1 | −2, −1, +2, −1 | |
| Data and edge PI codes | 24, 40 | 18, 34 | 32, 48 | |

![Lane eye at tt](doc/img/lane_eye_tt.png)

The block figures, with the command behind each, are in the rowlock datasheet draft. The channel's loss is plotted below.

![Channel loss](doc/img/channel_loss.png)

A figure marked schematic comes from a transistor simulation of the netlists in `circuits/`. A figure marked model comes from the Python link model. Nothing in this tree is extracted from a layout. A transient run proves no low error rate, because ngspice's devices are silent in transient: each error count states how many bits were compared.

## Running

You need ngspice 45 with the kit's OSDI models under `$PDK_ROOT/asap7`, Python 3.11 with NumPy, SciPy, scikit-rf and matplotlib, and the `signoff` command. `signoff` is the project's sign-off tool, and the project needs it: only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Set up the tables and the channel ladder, then carry PRBS7 through channel and transistor lane at the typical corner:

```
make build
make lane
```

Run the tests and the whole sign-off, which is what CI runs:

```
make test
```

`make lane CORNER=ss` runs another corner. Each block has its own bench command, which prints its figures as `name = value`:

| Command | Block figures |
|---|---|
| `python3 -m rowlock.ctle ac --corner tt` | CTLE DC gain, peaking at 4 GHz, zero, output common mode, power |
| `python3 -m rowlock.ctle offset --corner tt --samples 30` | CTLE output offset sigma over fixed seeds |
| `python3 -m rowlock.slicer resolve --corner ss` | slicer resolve time for 20 mV, power, input capacitance |
| `python3 -m rowlock.slicer trim --corner tt` | trim LSB and the offsets at codes +7 and −8 |
| `python3 -m rowlock.pi table --corner tt` | PI absolute delay table, steps, turns |
| `python3 -m rowlock.demux --corner tt` | demultiplexer word errors, power |
| `python3 -m rowlock.spice benches/channel_tb.sp --corner tt` | channel pulse response and loss |

## The lane bench

`python3 -m rowlock.lane lane` is the signed-off bench. At each corner it reads the header and the leaf netlists that `signoff` hands it in `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and it fails unless every leaf is a transistor netlist with mismatch on each device. It then does the following:

1. It runs the CTLE AC bench, the data PI delay table and the slicer sampling delay at the corner, and fits the first-cut model to them.
2. It builds the model's eye at the slicer input and picks the data PI code whose sampling instant lands at the eye centre. The edge PI code is that code plus 16.
3. It runs the lane with the far end quiet at its 0.50 V common mode and `cal` high, and steps every slicer's trim upward from −8. The half-LSB step, which `cal` holds on, makes the first code that decides ones the nearest code.
4. It carries PRBS7 through the transmitter, the channel and the lane with those trims and codes, reads the words at the kit flip-flops' clock, and compares them with the bits sent.

Until the logic exists, steps 2 and 3 stand in for the codes that the RTL will find on the model. The lane was closed with transistor blocks from its first run, and the first-cut model of step 2 is its only behavioural reference, on the bench side.

Each lane run starts from a 200 ps supply ramp rather than an operating point, because the latches and dividers leave the operating point ambiguous, and the CTLE bias starts at its own operating point. The simulator's step is held to 2 ps at most, because steps of 2.5 ps and more stalled during a bench clock edge at ff. Where a run stalls, it is repeated at 1.5 ps, and the stalled log is kept beside the new one.

The lane costs about 10 CPU seconds a simulated bit, against the 1 second that was expected, because each of its 2,140 BSIM-CMG devices and the 384 of its kit flip-flop loads costs some 14 µs an iteration. The three corners run side by side, so `.ci/run` took 45 minutes on 8 cores and 135 CPU minutes in all, past the 30-minute aim but inside the CI budget of 180 CPU minutes.

The lane's mismatch sample is drawn from seed 1, the header's own seed, with 8 mV sigma on every device. Both lane runs expand the same instances in the same order and print the same three draws, and the command fails if they differ.

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | leaf blocks and the lane top level |
| `benches/` | plain ngspice block benches |
| `channel/` | stripline equations, ladder generator and the generated ladder |
| `rowlock/` | runner, benches, measurements and model |
| `signoff/` | locked limits, the configuration and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds inputs the project writes |
| `doc/` | design review, failures and plots |
