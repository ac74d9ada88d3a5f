# Clock pair spacing over mismatch seeds at ss

Written by `python3 -m rowlock.studies pairs --corner ss --seeds 10 --workers 2`, started 2026-12-22 16:50 at commit fb13ad2ed191. Each figure is the worst of the 64 codes of one PI table run (schematic, mismatch on), the lag of clkb's rising edge behind half a period after clk's, against the specification's ±4 ps. Seed 1 is the blocks bench's data PI sample and seed 2 its edge PI sample.

| Seed | Data pair (ps) | Edge pair (ps) |
|---|---|---|
| 1 | -3.52 | -3.00 |
| 2 | +4.98 | +5.59 |
| 3 | -2.92 | -2.15 |
| 4 | +1.88 | +2.44 |
| 5 | +2.52 | +3.02 |
| 6 | -4.51 | -3.96 |
| 7 | +2.19 | +2.92 |
| 8 | -2.73 | -2.19 |
| 9 | +2.32 | +2.86 |
| 10 | -3.33 | -2.75 |

| Figure | Data pair (ps) | Edge pair (ps) |
|---|---|---|
| Mean | -0.31 | +0.28 |
| Sigma | 3.40 | 3.40 |
| Worst seed | +4.98 | +5.59 |
| Mean − 3 sigma | -10.50 | -9.91 |
| Mean + 3 sigma | +9.88 | +10.47 |

## Each sign on its own

The worst code of a pair that sits near zero can be late in one seed and early in the next, so its sigma takes in the spread between the signs. The table below takes the most positive and the most negative code of each seed apart, and gives each seed's median over the 64 codes and the largest distance of a code from its own seed's median.

| Figure | Data pair (ps) | Edge pair (ps) |
|---|---|---|
| Seed median, mean | +0.03 | +0.62 |
| Seed median, sigma | 1.85 | 1.84 |
| Most positive code, mean | +1.26 | +1.88 |
| Most positive code, sigma | 1.91 | 1.89 |
| Most positive code, mean + 3 sigma | +6.99 | +7.56 |
| Most negative code, mean | -1.71 | -1.12 |
| Most negative code, sigma | 1.87 | 1.88 |
| Most negative code, mean − 3 sigma | -7.33 | -6.76 |
| Largest code above its seed's median | +1.86 | +1.93 |
| Largest code below its seed's median | -2.67 | -2.67 |
