# Far-end differential during calibration over corners and crossings

Written by `python3 -m rowlock.studies table far_end` from the run below, made at commit 86b235e44079. `make far-end` makes the run and writes this table. The share, the trim ladder and the noise come from the schematic at nominal devices, the slicer noise being the slicer bench's estimate from gm, node capacitance and integration time. The residual and the limit are computed from them with the calibration rule's model.

A far-end differential while cal is high moves the CTLE output by a share of itself, and calibration trims that movement away as if it were offset. Once the far end sends data, each slicer is left with the share times the far end on top of its own residual, so the limit is 10 mV less the residual, over the share. The share is the CTLE output's movement over the far end's launched differential (10 mV) in an operating point of the far end, channel, termination and CTLE, because a far end held during calibration settles there.

The residual that the rule leaves is the slicer's offset at the code that the logic's calibration rule keeps, once the half step is released. The rule steps the trim from code -8 upward with the half step on, counts the ones of 64 decisions at 0 V at each code and keeps the first code whose count passes half. Each decision carries the CTLE and slicer noise together. The offsets at each code and the half step come from the trim ladder of the same condition, with codes -8 and +7 searched again beside the others. Every slicer offset that the rule without noise trims to within one step of 0 mV (one LSB below code -8) is tried in steps of 0.01 mV, and the chance of each kept code follows from the binomial count. The figure is the smallest residual that the rule exceeds with a chance of at most 1e-6 at every offset. The blocks bench's residual (blocks.slicer_residual_mv) is the worst of 20 mismatch samples searched without noise, so it can fall short of the larger of the half step and the largest step less the half step, and it leaves out the noise of the count.

| Command | Exit | Started | Simulations at once | CPU-minutes |
|---|---|---|---|---|
| `python3 -m rowlock.studies far-end --workers 2` | 0 | 2026-12-22 21:32 UTC | 2 | 5.4 |

| Condition | Corner | vdd (V) | Temperature (°C) | rscale | cscale |
|---|---|---|---|---|---|
| tt | tt | 0.7 | 25 | 1 | 1 |
| ss | ss | 0.665 | 125 | 1.2 | 1.2 |
| ff | ff | 0.735 | -40 | 0.8 | 0.8 |
| slow_cold | ss | 0.665 | -40 | 1.2 | 1.2 |
| fast_hot_low | ff | 0.665 | 125 | 0.8 | 0.8 |
| passives_low | ss | 0.665 | 125 | 0.8 | 0.8 |
| passives_high | ff | 0.735 | -40 | 1.2 | 1.2 |

| Figure | tt | ss | ff | slow_cold | fast_hot_low | passives_low | passives_high |
|---|---|---|---|---|---|---|---|
| CTLE output over the far end, operating point with cal high | 0.7618 | 0.7604 | 0.7006 | 0.8844 | 0.5961 | 0.5264 | 0.8287 |
| Trim LSB, codes -8 to +7 (mV) | 11.668 | 12.389 | 10.538 | 11.476 | 11.664 | 11.487 | 11.612 |
| Largest trim step (mV) | 12.187 | 13.806 | 11.040 | 11.728 | 13.149 | 12.186 | 12.139 |
| Half step at code 0 (mV) | 5.842 | 6.153 | 5.269 | 5.738 | 6.583 | 5.719 | 5.822 |
| Slicer noise, estimate (mV rms) | 1.308 | 1.738 | 1.110 | 1.079 | 1.669 | 1.754 | 1.002 |
| CTLE output noise (mV rms) | 1.103 | 1.293 | 0.919 | 1.089 | 1.077 | 0.991 | 1.200 |
| Noise of each calibration decision, both together (mV rms) | 1.711 | 2.166 | 1.441 | 1.533 | 1.987 | 2.015 | 1.564 |
| Residual of the rule without noise (mV) | 6.345 | 7.653 | 5.771 | 5.989 | 6.583 | 6.467 | 6.317 |
| Residual that the rule leaves (mV) | 7.649 | 9.303 | 6.872 | 7.155 | 8.080 | 8.004 | 7.508 |
| Shift of the slicer's offsets from the nominal ladder where it falls (mV) | -76.82 | -94.69 | -58.19 | +73.01 | -88.20 | -64.13 | -88.36 |
| Code that the rule keeps there | -6 | -7 | -5 | +7 | -7 | -5 | -7 |
| Largest far-end differential during calibration (mV) | 3.086 | 0.917 | 4.465 | 3.217 | 3.221 | 3.791 | 3.007 |

The smallest limit falls at ss (ss, as locked).

| Figure | Value |
|---|---|
| Smallest far-end limit over the conditions (mV) (`smallest_far_end_limit_mv`) | 0.917 |
| Residual that the rule leaves there (mV) (`smallest_limit_residual_mv`) | 9.303 |
| CPU-minutes of the command (`cpu_minutes`) | 5.4 |
