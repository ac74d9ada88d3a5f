# rowlock datasheet draft

This draft holds the block and model figures measured so far. Every figure comes from a transistor simulation of the netlists in `circuits/` (schematic) unless it is marked as model, and each table names the command that made it. The blocks bench figures come from `python3 -m rowlock.blocks --corner C`, run at commit 7ce3a23 for ss and ff and at commit 83c654e for tt, which hold the same circuits, benches and model. The published datasheet, with every row of the specification at every corner, is not written yet.

## Lane

The lane's own figures (errors, eye, energy, edge check and the model comparison at each corner) are given in the Results section of the rowlock README.

## Termination, bias and CTLE

From the blocks bench, with nominal devices except the offset. Each CTLE output pair is loaded by four real slicers with their clocks held low.

| Figure | tt | ss | ff |
|---|---|---|---|
| DC gain (dB) | −1.49 | −2.43 | −0.99 |
| Peaking at 4 GHz (dB) | 6.66 | 6.30 | 6.11 |
| Gain 3 dB above DC (GHz) | 1.11 | 0.81 | 1.67 |
| Fitted zero / poles, magnitude and phase (GHz) | 0.89 / 2.12, 96.7, 626 | 0.61 / 1.32, 83.0, 472 | 1.40 / 3.57, 120, 768 |
| Largest fit error, relative | 0.0092 | 0.0168 | 0.0056 |
| Output common mode (V) | 0.505 | 0.478 | 0.537 |
| CTLE power (µW) | 391 | 297 | 524 |
| Input capacitance beyond the pad, per side (fF) | 2.04 | 2.03 | 2.09 |
| Output noise, 10 MHz to 20 GHz (µV rms) | 1,103 | 1,293 | 919 |
| Output offset, mismatch from the header's seed (mV) | −10.0 | −9.4 | −10.3 |

Over 30 fixed seeds at tt the output offset is 9.84 mV sigma (`python3 -m rowlock.ctle offset --samples 30`, first lane), of which 3.7 mV comes from the tails.

## Slicer

From the blocks bench. The residual offset applies the calibration rule to 20 mismatch samples (seeds 1 to 20); the other figures are at nominal devices.

| Figure | tt | ss | ff |
|---|---|---|---|
| Resolve time for 20 mV (ps) | 33.0 | 46.2 | 24.0 |
| Residual offset after trim, worst of 20 samples (mV) | 5.00 | 5.00 | 4.53 |
| Offset before trim, sigma of 20 samples (mV) | 13.9 | 14.6 | 13.5 |
| Trim LSB (mV) | 10.23 | 11.11 | 8.82 |
| Half step held by cal (mV) | 5.10 | 5.62 | 4.31 |
| Sampling instant after the clock pin (ps) | 6.32 | 8.32 | 4.10 |
| Aperture, 10 to 90% (ps) | 13.0 | 16.0 | 11.0 |
| Input-referred noise, estimate (mV rms) | 1.43 | 1.80 | 1.28 |
| Input capacitance (fF) | 0.38 | 0.35 | 0.43 |
| Power at 4 GHz (µW) | 28.0 | 28.3 | 28.5 |

Note that the ff LSB lies only 0.1 mV above the 8.7 mV floor of the trim design.

## Phase interpolator and clock buffer

From the blocks bench, with mismatch on (data PI seed 1, edge PI seed 2). The glitch figure is the largest clk or clkb period error while the code steps by one and two codes across every quadrant boundary and the wrap, both ways, with 0 to 30 ps of bit skew at four instants.

| Figure | tt | ss | ff |
|---|---|---|---|
| Data PI largest / smallest step (ps) | 6.38 / 1.80 | 7.62 / −0.27 | 8.73 / 1.30 |
| Edge PI largest / smallest step (ps) | 6.22 / 2.04 | 6.94 / 0.32 | 9.56 / 1.43 |
| Turns over 64 codes (data, edge) | 1, 1 | 1, 1 | 1, 1 |
| Data / edge PI INL (ps) | 4.52 / 4.68 | 3.27 / 3.42 | 7.66 / 7.93 |
| Code 0, ck0 pin to slicer clock pin, data PI (ps) | 106.0 | 141.5 | 74.4 |
| Largest period error on code steps (ps) | 248.6 | 22.2 | 3.96 |
| PI and clock buffer power, data PI (µW) | 220 | 184 | 255 |

The PI misses the specification's 8 ps step at ff and is not monotonic at ss (code 28 sits 0.27 ps late). At tt clk_d loses a pulse (a 498.6 ps period) on a 32 to 31 step when the code bits arrive 30 ps apart about 194 ps after a clk rising edge, and clkb is 10 to 15 ps off on down steps at any skew. These rows stand in `signoff/pending` until the PI is redesigned.

## Model rows

From the blocks bench (model, with parameters from the block runs above at the same corner). Lock is counted from the start of acquisition over 1,000 random start phases at +100 ppm and 1,000 at −100 ppm, after the model's own calibration by the RTL's rule. The statistical eye treats the bits as independent and equally likely. Error rates are estimates, with the CTLE noise from `.noise`, the slicer noise estimate, the residual offsets, clock random jitter of 0.4 ps rms and transmitter random jitter of 0.3 ps rms, both assumed.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| Lock time, worst of 2,000 trials (UI) | 688 | 640 | 656 | at most 2,000 |
| Trials at a lock time-out | 0 | 0 | 0 | |
| Largest code step a word | 2 | 2 | 2 | |
| Tracking dither, one-sided (UI) | 0.117 | 0.109 | 0.160 | |
| PI nonlinearity (UI) | 0.044 | 0.029 | 0.075 | |
| Deterministic eye width at 0 V, PRBS7 (UI) | 0.946 | 0.917 | 0.962 | |
| Deterministic eye height, 0.45 UI window (mV) | 265.8 | 268.4 | 224.8 | |
| Statistical eye width at 1e-12 (UI) | 0.874 | 0.842 | 0.894 | |
| Timing margin at 1e-12, estimate (UI) | 0.621 | 0.622 | 0.535 | at least 0.2 (stretch) |
| Voltage margin per side at 1e-12, estimate (mV) | 112.8 | 117.5 | 94.4 | |
| Sinusoidal jitter tolerated at 10 MHz (UIpp) | 0.55 | 0.55 | 0.60 | at least 0.3 (stretch) |
| Error rate at the sampling point, estimate | below 1e-30 | below 1e-30 | below 1e-30 | |
| Blocks bench CPU time (minutes) | 35.2 | 37.3 | 38.9 | budget 10 |

The model clocks both slicers of a pair exactly half a period apart, so the clk/clkb and data/edge spacing line of the timing budget is not in it.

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
