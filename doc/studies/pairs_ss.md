# Clock pair spacing over mismatch seeds at ss

Written by `python3 -m rowlock.studies pairs --corner ss --seeds 10 --workers 4`, started 2026-12-21 17:02 at commit 2453c8ce44f4 with uncommitted changes to rowlock/studies.py. Each figure is the worst of the 64 codes of one PI table run (schematic, mismatch on), the lag of clkb's rising edge behind half a period after clk's, against the specification's ±4 ps. Seed 1 is the blocks bench's data PI sample and seed 2 its edge PI sample.

| Seed | Data pair (ps) | Edge pair (ps) |
|---|---|---|
| 1 | -3.69 | -3.33 |
| 2 | -2.94 | -2.57 |
| 3 | -5.49 | -5.13 |
| 4 | -4.77 | -4.29 |
| 5 | -5.55 | -5.17 |
| 6 | +2.53 | +2.90 |
| 7 | -3.00 | -2.55 |
| 8 | +3.00 | +3.37 |
| 9 | +1.83 | +2.31 |
| 10 | -1.66 | -1.25 |

| Figure | Data pair (ps) | Edge pair (ps) |
|---|---|---|
| Mean | -1.97 | -1.57 |
| Sigma | 3.29 | 3.29 |
| Worst seed | -5.55 | -5.17 |
| Mean − 3 sigma | -11.85 | -11.45 |
| Mean + 3 sigma | +7.90 | +8.31 |
