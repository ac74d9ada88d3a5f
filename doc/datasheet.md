# rowlock datasheet draft

This draft holds the block figures measured so far. Every figure comes from a transistor simulation of the netlists in `circuits/` (schematic) unless it is marked as model, and each table names the command that made it. Figures at ss and ff that no run has produced are left out rather than estimated. The published datasheet, with every row of the specification at every corner, is not written yet.

## Lane

The lane's own figures (errors, eye, energy, edge check and the model comparison at each corner) are given once, in the Results section of the rowlock README.

## Termination, bias and CTLE

From `python3 -m rowlock.ctle ac --corner C` with nominal devices. The CTLE is loaded by four 3 fF slicer stand-ins per side, which is more than the slicer's own 0.38 fF input.

| Figure | tt | ss | ff |
|---|---|---|---|
| DC gain (dB) | −1.49 | −2.43 | −0.99 |
| Peaking at 4 GHz (dB) | 6.41 | 5.83 | 5.98 |
| Gain 3 dB above DC (GHz) | 1.11 | 0.82 | 1.68 |
| Fitted zero / poles (GHz) | 0.89 / 2.11, 17.3 | 0.61 / 1.31, 12.4 | 1.40 / 3.55, 26.3 |
| Output common mode (V) | 0.505 | 0.478 | 0.537 |
| Tail current × load resistance (V) | 0.195 | 0.187 | 0.198 |
| CTLE / bias power (µW) | 369 / 22.6 | 280 / 16.6 | 493 / 31.3 |
| Input capacitance beyond the pad, per side (fF) | 2.05 | 2.04 | 2.09 |

At tt the output noise is 948 µV rms from 10 MHz to 20 GHz (`python3 -m rowlock.ctle noise`), and the output offset is 9.84 mV sigma over 30 fixed seeds (`python3 -m rowlock.ctle offset --samples 30`), of which 3.7 mV comes from the tails.

## Slicer

From `python3 -m rowlock.slicer resolve|trim|sampling|noise --corner C` with nominal devices, and `residual` with 20 mismatch samples at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| Resolve time for 20 mV (ps) | 33.0 | 46.2 | 24.0 |
| Trim LSB (mV) | 10.23 | 11.11 | 8.82 |
| Offset at code +7 / −8 (mV) | −71.5 / +81.9 | −77.9 / +88.8 | −61.7 / +70.6 |
| Half step held by cal (mV) | 5.10 | 5.62 | 4.31 |
| Sampling instant after the clock pin (ps) | 6.32 | 8.32 | 4.10 |
| Aperture, 10 to 90% (ps) | 13 | 16 | 11 |
| Input-referred noise, estimate (mV rms) | 1.43 | 1.80 | 1.28 |
| Power at 4 GHz (µW) | 28.0 | 28.3 | 28.5 |

At tt the worst residual offset after the calibration rule is 5.0 mV over 20 mismatch samples, with 13.6 mV sigma of slicer offset before trim. Note that the ff LSB lies only 0.1 mV above the 8.7 mV floor of the trim design.

## Phase interpolator and clock buffer

From `python3 -m rowlock.pi table --corner C` with mismatch on, seed 1.

| Figure | tt | ss |
|---|---|---|
| Largest step (ps) | 6.38 | 7.62 |
| Smallest step (ps) | 1.80 | −0.27 |
| Turns over 64 codes | 1 | 1 |
| INL (ps) | 4.52 | 3.27 |
| Code 0, ck0 pin to slicer clock pin (ps) | 106.0 | 141.5 |
| PI and clock buffer power (µW) | 220 | 184 |

At ss one code (28) sits about 4 ps late, so the table is not monotonic there. A run over 14 codes at ff found a step of 8.7 ps, over the specification's 8 ps. The clock buffer's skew and duty and the glitch bench have not been run.

## Divider and demultiplexer

From `python3 -m rowlock.demux --corner C`, with both demultiplexers on one divider and kit flip-flop loads, mismatch on.

| Figure | tt | ss | ff |
|---|---|---|---|
| Word errors in 16 words | 0 | 0 | 0 |
| Hold margin at the retiming flops (ps) | 60.9 | 75.3 | 49.5 |
| Setup margin, late edge samples (ps) | 70.8 | 54.0 | 82.3 |
| Divider / demultiplexer power (µW) | 10.8 / 22.0 | 9.8 / 20.9 | 12.6 / 24.5 |
| clk_d rising to clk_1g rising (ps) | 66.7 | 93.5 | 49.6 |

## Channel

From `python3 -m pytest -s tests/test_channel.py` and `benches/channel_tb.sp` at tt (model and ngspice ladder).

| Figure | Analytic (model) | Ladder |
|---|---|---|
| Differential loss at 4 GHz (dB) | 6.00 | 5.93 |
| Group delay at 4 GHz (ps) | 131.9 | 132.5 |
| Pulse peak at the pads, 400 mVppd launched (mV) | | 267.7 |
