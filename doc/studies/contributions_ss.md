# PI mismatch contributions at ss

Written by `python3 -m rowlock.studies contributions --corner ss --seeds 10 --workers 4`, started 2026-12-22 16:05 UTC at commit 1d99b988bbed with uncommitted changes to doc/failures.md, rowlock/glitch.py, tests/test_glitch.py. Each row runs the data PI table (schematic) over mismatch seeds 1 to 10 with the draws of one device group alone. Every other device of the PI and the clock buffer draws its mismatch times zero in a copy of the netlist, so it still calls agauss in the same order and each device keeps the draw it has in the product netlist. The slicer pin and divider stand-ins of the bench keep their draws in every row. The figures are the lag of clkb's rising edge behind half a period after clk's at each of the 64 codes, in ps. The command made 94 table runs in 161 CPU-minutes.

You can read a group's share of the spread from its sigmas against those of the all-groups row. Independent draws add in quadrature where the spacing moves linearly with them, so the group sigmas need not sum to the all-groups sigma.

| Group | Draws | Seed median, mean | Seed median, sigma | Most positive code, mean | Most positive code, sigma | Most positive code, mean + 3 sigma | Most negative code, mean | Most negative code, sigma | Most negative code, mean − 3 sigma | Largest code above its seed's median | Largest code below its seed's median |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Restore and clock stages | 16 | -0.35 | 0.87 | +0.78 | 0.82 | +3.24 | -1.46 | 0.88 | -4.11 | +1.29 | -1.26 |
| Port shapers | 40 | +0.10 | 0.88 | +1.20 | 1.05 | +4.35 | -1.61 | 0.80 | -4.01 | +1.51 | -2.82 |
| Legs | 64 | -0.84 | 0.96 | +0.33 | 0.93 | +3.11 | -2.02 | 0.95 | -4.88 | +1.26 | -1.37 |
| Clock buffer | 16 | -0.03 | 0.69 | +1.13 | 0.80 | +3.51 | -1.10 | 0.71 | -3.22 | +1.41 | -1.11 |
| Mixer capacitors and row decode | 56 | -0.41 | 0.13 | +0.67 | 0.13 | +1.07 | -1.51 | 0.13 | -1.90 | +1.10 | -1.14 |
| Leg selects | 184 | -0.34 | 0.07 | +0.80 | 0.07 | +1.00 | -1.45 | 0.11 | -1.79 | +1.25 | -1.24 |
| Quadrant selects and port latches | 44 | -0.39 | 0.02 | +0.69 | 0.03 | +0.77 | -1.48 | 0.02 | -1.55 | +1.13 | -1.13 |
| Retiming flops and latches, code and clear inverters, fold, request and hold selects | 182 | -0.39 | 0.01 | +0.70 | 0.02 | +0.76 | -1.46 | 0.03 | -1.55 | +1.11 | -1.12 |
| All groups | 602 | +0.03 | 1.85 | +1.26 | 1.91 | +6.99 | -1.71 | 1.87 | -7.33 | +1.86 | -2.67 |

## Checks

The checks run at seed 1 ahead of the groups, and the study stops when one fails. The all-groups row runs a copy in which every draw is kept and the selects are placed through renamed subcircuits. The copy without groups still carries the draws of the bench's stand-ins, so it is held to mismatch 0 by its pair spacing, and by every figure once both run at mismatch 0.

| Check | Largest difference (ps) | Limit (ps) |
|---|---|---|
| All groups against the product netlist, delay and spacing | 0 | 1e-06 |
| No group against mismatch 0, spacing | 0.00655 | 0.01 |
| No group against mismatch 0, delay | 0.0147 | reported |
| No group at mismatch 0 against mismatch 0, delay and spacing | 0 | 1e-06 |
