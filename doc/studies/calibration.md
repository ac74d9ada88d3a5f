# Far-end differential during calibration

Written by `python3 -m rowlock.studies table calibration` from the run below, made at commit 89a4d98cf01c. Every figure comes from the schematic: the lane's offset run, with the lane's own mismatch sample, once with the far end quiet and once with the far end at a DC differential, and an operating point of the far end, channel, termination and CTLE at nominal devices. The trim LSB and the residual come from BLOCKS_LOG, build/studies/baseline/signoff/spec/blocks/tt/command.log.

| Command | Exit | Started |
|---|---|---|
| `python3 -m rowlock.lane offsets --corner tt --far-end-mv 10 --blocks-log BLOCKS_LOG --workdir build/studies/calibration/tt` | 0 | 2026-12-21 06:24 UTC |

The mean over the trim sweep falls short of the operating point, because the channel's dielectric branches settle over microseconds and the sweep lasts 6.5 ns, so the limit takes the larger of the two shares at the CTLE output. The crossing codes move by whole LSBs, which is coarser than the shift itself, so they only bound the share.

| Figure | Value |
|---|---|
| Far-end DC differential, launched into 100 ohm (mV) (`far_end_mv`) | 10 |
| Far-end pins, mean over the trim sweep (mV) (`far_end_moved_mv`) | 10.5 |
| Pads, mean over the trim sweep (mV) (`pads_moved_mv`) | 8.552 |
| CTLE output, mean over the trim sweep (mV) (`ctle_out_moved_mv`) | 7.343 |
| Pads over the far end, operating point (`pad_dc_share`) | 0.9049 |
| CTLE output over the far end, operating point (`ctle_out_dc_share`) | 0.7618 |
| CTLE output over the far end, mean over the trim sweep (`ctle_out_share`) | 0.7343 |
| d0 offset shift over the far end, from its crossing code (`share_d0`) | 0 |
| d1 offset shift over the far end, from its crossing code (`share_d1`) | 1.024 |
| e0 offset shift over the far end, from its crossing code (`share_e0`) | 1.024 |
| e1 offset shift over the far end, from its crossing code (`share_e1`) | 1.024 |
| Resolution of a share from crossing codes, one LSB over the far end (`share_code_bound`) | 1.024 |
| Trim LSB from the blocks bench (mV) (`trim_lsb_mv`) | 10.24 |
| Worst residual from the blocks bench (mV) (`residual_mv`) | 4.999 |
| Largest far-end differential during calibration within the 10 mV residual (mV) (`far_end_limit_mv`) | 6.565 |
| The same limit from the crossing codes at their coarsest (mV) (`far_end_limit_code_bound_mv`) | 2.441 |
| CPU-minutes of the command (`cpu_minutes`) | 9.5 |

Crossing codes, quiet and driven:

- d0: turns at code -2 quiet and -2 driven
- d1: turns at code -1 quiet and -2 driven
- e0: turns at code +2 quiet and +1 driven
- e1: turns at code -1 quiet and -2 driven
