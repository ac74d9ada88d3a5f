# Crossed corners

Written by `python3 -m rowlock.studies table cross` from the runs below, made at commit 89a4d98cf01c. Figures named model_ come from the model, fitted to the same corner's block runs; every other figure comes from the schematic. Row status is signoff's own table for each run.

| Run | What moves | Command | Exit | Bench CPU-minutes | Started |
|---|---|---|---|---|---|
| baseline | locked corners as they stand | `signoff run signoff/rowlock.toml --release` | 1 | 177.3 | 2026-12-21 06:22 UTC (last bench log) |
| slow_cold | slow devices and passives, 0.665 V, -40 C | `signoff sim signoff/rowlock.toml blocks lane --corner ss --out build/studies/slow_cold/signoff --at temp=-40` | 1 | 62.2 | 2026-12-21 06:37 UTC |
| fast_hot_low | fast devices and passives, 0.665 V, 125 C | `signoff sim signoff/rowlock.toml blocks lane --corner ff --out build/studies/fast_hot_low/signoff --at vdd=0.665 --at temp=125` | 1 | 60.2 | 2026-12-21 06:37 UTC |
| passives_low | slow devices, 0.665 V, 125 C, passives 0.8 | `signoff sim signoff/rowlock.toml blocks lane --corner ss --out build/studies/passives_low/signoff --at rscale=0.8 --at cscale=0.8` | 1 | 58.4 | 2026-12-21 06:37 UTC |
| passives_high | fast devices, 0.735 V, -40 C, passives 1.2 | `signoff sim signoff/rowlock.toml blocks lane --corner ff --out build/studies/passives_high/signoff --at rscale=1.2 --at cscale=1.2` | 0 | 88.8 | 2026-12-21 06:37 UTC |

## Rows, baseline

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 136 | bits | tt | 136 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 265.79 | mV | ss | 265.79 | 265.79 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.1389 | pJ/bit | tt | 0.1389 | 0.1389 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.64 | % | tt | 0.25 | 0.64 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.1873 | UI | ss | 0.0144 | 0.1873 | missed on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 4.9988 | mV | tt | 4.2442 | 4.9988 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | tt | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 46.166 | ps | ss | 46.166 | 46.166 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 7.6143 | ps | ff | 6.7386 | 7.6143 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.123 | ps | ff | 1.123 | 1.9057 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 7.6836 | ps | ff | 6.5044 | 7.6836 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.1484 | ps | ff | 1.1484 | 1.6115 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt | 1 | 1 | met on the schematic |
| Largest clk_d period error on one- and two-code steps across quadrants and the wrap (schematic) | at most 8 | 5.0784 | ps | ss | 2.6723 | 5.0784 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 28.646 | ps | ss | -4.4508 | 28.646 | missed on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 23.548 | ps | ss | -4.6877 | 23.548 | missed on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 864 | UI | ss | 640 | 864 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | tt | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | tt | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.35 | UIpp | ss | 0.35 | 0.6 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.3196 | UI | ss | 0.3196 | 0.5872 | met on the schematic (stretch) |
| Failed cases of the self-checking bench around the model (RTL) | at most 0 | 0 | cases | tt | 0 | 0 | met |
| Cases run by the self-checking bench (RTL) | at least 5 | 14 | cases | tt | 14 | 14 | met |
| Outputs unknown after reset in Icarus (RTL) | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Worst setup slack at the slow corner with derate (routed) | at least 0 | 0.0448 | ns | tt | 0.0448 | 0.0448 | met |
| Worst hold slack at the slow corner with derate (routed) | at least 0 | 0.0343 | ns | tt | 0.0343 | 0.0343 | met |
| Worst setup slack at the fast corner with derate (routed) | at least 0 | 0.4076 | ns | tt | 0.4076 | 0.4076 | met |
| Worst hold slack at the fast corner with derate (routed) | at least 0 | 0.0252 | ns | tt | 0.0252 | 0.0252 | met |
| On-chip variation derate applied to the timing above (routed) | at least 5 | 5 | % | tt | 5 | 5 | met |
| Detailed routing violations (routed) | at most 0 | 0 | violations | tt | 0 | 0 | met |

## Rows, slow_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | ss temp=-40.0 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | ss temp=-40.0 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 144 | bits | ss temp=-40.0 | 144 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 314.55 | mV | ss temp=-40.0 | 314.55 | 314.55 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.1143 | pJ/bit | ss temp=-40.0 | 0.1143 | 0.1143 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.43 | % | ss temp=-40.0 | 0.43 | 0.43 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.0794 | UI | ss temp=-40.0 | 0.0794 | 0.0794 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | ss temp=-40.0 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 5.3703 | mV | ss temp=-40.0 | 5.3703 | 5.3703 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | ss temp=-40.0 | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 40.385 | ps | ss temp=-40.0 | 40.385 | 40.385 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 6.0024 | ps | ss temp=-40.0 | 6.0024 | 6.0024 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.4559 | ps | ss temp=-40.0 | 1.4559 | 1.4559 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ss temp=-40.0 | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 5.9877 | ps | ss temp=-40.0 | 5.9877 | 5.9877 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.4238 | ps | ss temp=-40.0 | 1.4238 | 1.4238 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ss temp=-40.0 | 1 | 1 | met on the schematic |
| Largest clk_d period error on one- and two-code steps across quadrants and the wrap (schematic) | at most 8 | 3.7574 | ps | ss temp=-40.0 | 3.7574 | 3.7574 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 13.639 | ps | ss temp=-40.0 | 13.639 | 13.639 | missed on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 10.139 | ps | ss temp=-40.0 | 10.139 | 10.139 | missed on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 704 | UI | ss temp=-40.0 | 704 | 704 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | ss temp=-40.0 | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | ss temp=-40.0 | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.45 | UIpp | ss temp=-40.0 | 0.45 | 0.45 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.493 | UI | ss temp=-40.0 | 0.493 | 0.493 | met on the schematic (stretch) |

## Rows, fast_hot_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | ff temp=125.0 vdd=0.665 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | ff temp=125.0 vdd=0.665 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 136 | bits | ff temp=125.0 vdd=0.665 | 136 | 136 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 180.86 | mV | ff temp=125.0 vdd=0.665 | 180.86 | 180.86 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.1411 | pJ/bit | ff temp=125.0 vdd=0.665 | 0.1411 | 0.1411 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.12 | % | ff temp=125.0 vdd=0.665 | 0.12 | 0.12 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.0366 | UI | ff temp=125.0 vdd=0.665 | 0.0366 | 0.0366 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | ff temp=125.0 vdd=0.665 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 4.434 | mV | ff temp=125.0 vdd=0.665 | 4.434 | 4.434 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | ff temp=125.0 vdd=0.665 | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 29.139 | ps | ff temp=125.0 vdd=0.665 | 29.139 | 29.139 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 6.797 | ps | ff temp=125.0 vdd=0.665 | 6.797 | 6.797 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.4448 | ps | ff temp=125.0 vdd=0.665 | 1.4448 | 1.4448 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ff temp=125.0 vdd=0.665 | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 6.5597 | ps | ff temp=125.0 vdd=0.665 | 6.5597 | 6.5597 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.4745 | ps | ff temp=125.0 vdd=0.665 | 1.4745 | 1.4745 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ff temp=125.0 vdd=0.665 | 1 | 1 | met on the schematic |
| Largest clk_d period error on one- and two-code steps across quadrants and the wrap (schematic) | at most 8 | 3.3402 | ps | ff temp=125.0 vdd=0.665 | 3.3402 | 3.3402 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 6.2671 | ps | ff temp=125.0 vdd=0.665 | 6.2671 | 6.2671 | missed on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 4.956 | ps | ff temp=125.0 vdd=0.665 | 4.956 | 4.956 | missed on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 704 | UI | ff temp=125.0 vdd=0.665 | 704 | 704 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | ff temp=125.0 vdd=0.665 | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | ff temp=125.0 vdd=0.665 | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.55 | UIpp | ff temp=125.0 vdd=0.665 | 0.55 | 0.55 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.5561 | UI | ff temp=125.0 vdd=0.665 | 0.5561 | 0.5561 | met on the schematic (stretch) |

## Rows, passives_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | ss cscale=0.8 rscale=0.8 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | ss cscale=0.8 rscale=0.8 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 144 | bits | ss cscale=0.8 rscale=0.8 | 144 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 160.09 | mV | ss cscale=0.8 rscale=0.8 | 160.09 | 160.09 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.1072 | pJ/bit | ss cscale=0.8 rscale=0.8 | 0.1072 | 0.1072 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.5 | % | ss cscale=0.8 rscale=0.8 | 0.5 | 0.5 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.1132 | UI | ss cscale=0.8 rscale=0.8 | 0.1132 | 0.1132 | missed on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | ss cscale=0.8 rscale=0.8 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 4.4281 | mV | ss cscale=0.8 rscale=0.8 | 4.4281 | 4.4281 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | ss cscale=0.8 rscale=0.8 | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 40.467 | ps | ss cscale=0.8 rscale=0.8 | 40.467 | 40.467 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 6.4255 | ps | ss cscale=0.8 rscale=0.8 | 6.4255 | 6.4255 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.6589 | ps | ss cscale=0.8 rscale=0.8 | 1.6589 | 1.6589 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ss cscale=0.8 rscale=0.8 | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 6.3154 | ps | ss cscale=0.8 rscale=0.8 | 6.3154 | 6.3154 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.6337 | ps | ss cscale=0.8 rscale=0.8 | 1.6337 | 1.6337 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ss cscale=0.8 rscale=0.8 | 1 | 1 | met on the schematic |
| Largest clk_d period error on one- and two-code steps across quadrants and the wrap (schematic) | at most 8 | 3.8018 | ps | ss cscale=0.8 rscale=0.8 | 3.8018 | 3.8018 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 15.219 | ps | ss cscale=0.8 rscale=0.8 | 15.219 | 15.219 | missed on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 12.814 | ps | ss cscale=0.8 rscale=0.8 | 12.814 | 12.814 | missed on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 688 | UI | ss cscale=0.8 rscale=0.8 | 688 | 688 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | ss cscale=0.8 rscale=0.8 | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | ss cscale=0.8 rscale=0.8 | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.5 | UIpp | ss cscale=0.8 rscale=0.8 | 0.5 | 0.5 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.4886 | UI | ss cscale=0.8 rscale=0.8 | 0.4886 | 0.4886 | met on the schematic (stretch) |

## Rows, passives_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | ff cscale=1.2 rscale=1.2 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | ff cscale=1.2 rscale=1.2 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 136 | bits | ff cscale=1.2 rscale=1.2 | 136 | 136 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 311.1 | mV | ff cscale=1.2 rscale=1.2 | 311.1 | 311.1 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.173 | pJ/bit | ff cscale=1.2 rscale=1.2 | 0.173 | 0.173 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 1.35 | % | ff cscale=1.2 rscale=1.2 | 1.35 | 1.35 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.0217 | UI | ff cscale=1.2 rscale=1.2 | 0.0217 | 0.0217 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | ff cscale=1.2 rscale=1.2 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 4.997 | mV | ff cscale=1.2 rscale=1.2 | 4.997 | 4.997 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | ff cscale=1.2 rscale=1.2 | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 27.488 | ps | ff cscale=1.2 rscale=1.2 | 27.488 | 27.488 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 7.061 | ps | ff cscale=1.2 rscale=1.2 | 7.061 | 7.061 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.5631 | ps | ff cscale=1.2 rscale=1.2 | 1.5631 | 1.5631 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ff cscale=1.2 rscale=1.2 | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 7.1502 | ps | ff cscale=1.2 rscale=1.2 | 7.1502 | 7.1502 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.2622 | ps | ff cscale=1.2 rscale=1.2 | 1.2622 | 1.2622 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ff cscale=1.2 rscale=1.2 | 1 | 1 | met on the schematic |
| Largest clk_d period error on one- and two-code steps across quadrants and the wrap (schematic) | at most 8 | 3.0752 | ps | ff cscale=1.2 rscale=1.2 | 3.0752 | 3.0752 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | -3.6177 | ps | ff cscale=1.2 rscale=1.2 | -3.6177 | -3.6177 | met on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | -3.8305 | ps | ff cscale=1.2 rscale=1.2 | -3.8305 | -3.8305 | met on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 736 | UI | ff cscale=1.2 rscale=1.2 | 736 | 736 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | ff cscale=1.2 rscale=1.2 | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | ff cscale=1.2 rscale=1.2 | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.45 | UIpp | ff cscale=1.2 rscale=1.2 | 0.45 | 0.45 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.5289 | UI | ff cscale=1.2 rscale=1.2 | 0.5289 | 0.5289 | met on the schematic (stretch) |

## Figures, blocks bench

| Figure | baseline tt | baseline ss | baseline ff | slow_cold ss_temp_-40.0 | fast_hot_low ff_temp_125.0_vdd_0.665 | passives_low ss_cscale_0.8_rscale_0.8 | passives_high ff_cscale_1.2_rscale_1.2 |
|---|---|---|---|---|---|---|---|
| blocks.ctle_peaking_db | 6.663 | 6.298 | 6.106 | 7.398 | 5.214 | 4.413 | 9.933 |
| blocks.ctle_dc_gain_db | -1.494 | -2.432 | -0.9856 | -1.064 | -2.577 | -3.844 | -1.226 |
| blocks.ctle_zero_ghz | 1.106 | 0.8108 | 1.673 | 0.7636 | 1.822 | 2.061 | 0.5719 |
| blocks.ctle_out_cm_v | 0.5051 | 0.4781 | 0.5365 | 0.4712 | 0.4758 | 0.5256 | 0.5246 |
| blocks.ctle_power_uw | 391.4 | 296.6 | 524.2 | 306.8 | 450.3 | 333.6 | 369.8 |
| blocks.ctle_input_cap_ff | 2.043 | 2.034 | 2.089 | 2.06 | 2.116 | 1.837 | 2.235 |
| blocks.ctle_noise_uv_rms | 1103 | 1293 | 918.5 | 1089 | 1077 | 991 | 1200 |
| blocks.ctle_offset_mv | -10.03 | -9.444 | -10.26 | -10.38 | -9.199 | -9.133 | -3.499 |
| blocks.slicer_residual_mv | 4.999 | 4.986 | 4.244 | 5.37 | 4.434 | 4.428 | 4.997 |
| blocks.slicer_samples | 20 | 20 | 20 | 20 | 20 | 20 | 20 |
| blocks.slicer_offset_sigma_mv | 13.94 | 14.64 | 13.47 | 13.8 | 14.6 | 14.42 | 13.61 |
| blocks.slicer_offset_mean_mv | -1.118 | -1.483 | -0.8136 | -1.091 | -1.335 | -1.377 | -0.9396 |
| blocks.slicer_resolve_ps | 32.95 | 46.17 | 24.02 | 40.38 | 29.14 | 40.47 | 27.49 |
| blocks.slicer_power_uw | 27.96 | 28.34 | 28.47 | 26.58 | 25.91 | 23.05 | 34.99 |
| blocks.slicer_input_cap_ff | 0.3792 | 0.3475 | 0.4286 | 0.3545 | 0.4433 | 0.3481 | 0.408 |
| blocks.slicer_trim_lsb_mv | 10.24 | 11.13 | 8.797 | 10.6 | 9.536 | 10.06 | 10.04 |
| blocks.slicer_trim_half_mv | 5.121 | 5.564 | 4.399 | 5.302 | 4.768 | 5.033 | 5.019 |
| blocks.slicer_sampling_delay_ps | 6.634 | 8.141 | 4.284 | 8.426 | 4.34 | 7.067 | 5.439 |
| blocks.slicer_aperture_ps | 12.51 | 15.65 | 10.63 | 15.02 | 11.87 | 14.39 | 11.88 |
| blocks.slicer_noise_mv | 1.434 | 1.799 | 1.277 | 1.115 | 1.874 | 1.9 | 1.109 |
| blocks.cal_gate_ohms | 886.6 | 1339 | 575.1 | 1154 | 808.7 | 1339 | 575.1 |
| blocks.ctle_offset_sigma_mv | 10.41 | 9.234 | 11.18 | 10.96 | 9.108 | 7.664 | 14.58 |
| blocks.ctle_offset_samples | 30 | 30 | 30 | 30 | 30 | 30 | 30 |
| blocks.offset_sigma_combined_mv | 17.4 | 17.31 | 17.51 | 17.62 | 17.21 | 16.33 | 19.95 |
| blocks.trim_range_sigma | 4.121 | 4.5 | 3.518 | 4.212 | 3.878 | 4.314 | 3.523 |
| blocks.model_cal_timeout_fraction | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_cal_lanes | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| blocks.pi_data_step_max_ps | 6.739 | 6.839 | 7.614 | 6.002 | 6.797 | 6.426 | 7.061 |
| blocks.pi_data_step_min_ps | 1.555 | 1.906 | 1.123 | 1.456 | 1.445 | 1.659 | 1.563 |
| blocks.pi_data_turns | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| blocks.pi_data_inl_ps | 5.508 | 4.872 | 6.988 | 4.956 | 5.519 | 5.259 | 5.779 |
| blocks.pi_data_code0_ps | 111.9 | 141.1 | 83.7 | 133.5 | 101.7 | 132.1 | 95.59 |
| blocks.pi_data_power_uw | 288 | 243.1 | 329.9 | 247.3 | 265.7 | 212.9 | 390.8 |
| blocks.pi_data_clkb_skew_ps | 3.83 | 24.7 | 0.85 | 9.081 | 2.578 | 9.094 | 1.312 |
| blocks.pi_data_pair_spacing_ps | 7.611 | 28.65 | -4.451 | 13.64 | 6.267 | 15.22 | -3.618 |
| blocks.pi_edge_step_max_ps | 6.505 | 6.504 | 7.684 | 5.988 | 6.56 | 6.315 | 7.15 |
| blocks.pi_edge_step_min_ps | 1.486 | 1.612 | 1.148 | 1.424 | 1.475 | 1.634 | 1.262 |
| blocks.pi_edge_turns | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| blocks.pi_edge_inl_ps | 5.346 | 4.292 | 7.05 | 4.563 | 5.442 | 4.976 | 5.74 |
| blocks.pi_edge_code0_ps | 111.7 | 142.3 | 83.34 | 134 | 101.4 | 132.3 | 95.37 |
| blocks.pi_edge_power_uw | 287.7 | 243.7 | 329.2 | 247.2 | 265.3 | 212.8 | 390.2 |
| blocks.pi_edge_clkb_skew_ps | 3.055 | 21.11 | 0.6271 | 7.431 | 2.011 | 8.515 | 0.8417 |
| blocks.pi_edge_pair_spacing_ps | 5.941 | 23.55 | -4.688 | 10.14 | 4.956 | 12.81 | -3.83 |
| blocks.pi_step_period_error_ps | 3.616 | 5.078 | 2.672 | 3.757 | 3.34 | 3.802 | 3.075 |
| blocks.pi_step_changes | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| blocks.pi_clk_d_period_error_ps | -3.416 | 4.824 | 2.542 | 3.571 | 3.163 | 3.742 | 2.93 |
| blocks.pi_clk_e_period_error_ps | -3.616 | 5.078 | 2.672 | 3.757 | 3.34 | 3.802 | 3.075 |
| blocks.pi_code_arrival_first_ps | 113.2 | 160.3 | 83.46 | 138.3 | 105.7 | 144.5 | 90.66 |
| blocks.pi_code_arrival_last_ps | 129.7 | 182.3 | 96.25 | 157.8 | 121.5 | 165.2 | 104 |
| blocks.pi_data_capture_first_ps | 237.9 | 234.2 | 240.6 | 236.2 | 238.4 | 235.6 | 239.7 |
| blocks.pi_data_capture_last_ps | 245.3 | 242.8 | 246.8 | 243.7 | 245.9 | 243.2 | 246.6 |
| blocks.pi_edge_capture_first_ps | 49.67 | 43.32 | 52.86 | 44.83 | 50.5 | 45.2 | 52.1 |
| blocks.pi_edge_capture_last_ps | 54.11 | 51.95 | 56.5 | 53.16 | 54.74 | 52.49 | 55.96 |
| blocks.pi_code_setup_ps | 110.7 | 54.54 | 146.3 | 81.1 | 119.3 | 72.75 | 138 |
| blocks.pi_code_hold_ps | 62.04 | 113.5 | 29 | 89.19 | 53.45 | 96.58 | 36.97 |
| blocks.coderegister_setup_margin_ps | 867.1 | 816.5 | 901.3 | 841.8 | 868.5 | 821.5 | 899.8 |
| blocks.coderegister_hold_margin_ps | 1007 | 1008 | 1006 | 1010 | 1007 | 1009 | 1005 |
| blocks.coderegister_power_uw | 4.143 | 4.187 | 4.6 | 3.509 | 4.69 | 3.793 | 5.087 |
| blocks.coderegister_launch_short_ps | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.coderegister_launch_short_skew_ps | 30.03 | 41.23 | 22.5 | 35.39 | 29.77 | 40.08 | 22.87 |
| blocks.coderegister_launch_long_ps | 93.71 | 129.9 | 70.01 | 110.8 | 93.12 | 126.2 | 71.07 |
| blocks.coderegister_launch_long_skew_ps | 121.7 | 168.8 | 91.07 | 144 | 121.1 | 164.1 | 92.37 |
| blocks.model_ctle_gain | 0.8419 | 0.7557 | 0.8927 | 0.8847 | 0.7433 | 0.6424 | 0.8682 |
| blocks.model_ctle_zero0_ghz | 0.8909 | 0.6115 | 1.396 | 0.6293 | 1.368 | 1.336 | 0.5212 |
| blocks.model_ctle_pole0_ghz | 2.122 | 1.315 | 3.572 | 1.566 | 2.925 | 2.481 | 1.777 |
| blocks.model_ctle_pole1_ghz | 96.74 | 82.99 | 119.5 | 80.65 | 125.3 | 131.4 | 76.29 |
| blocks.model_ctle_pole2_ghz | 625.8 | 471.6 | 767.6 | 630.9 | 538.4 | 456.6 | 754.9 |
| blocks.model_ctle_fit_max_error | 0.009234 | 0.01678 | 0.005603 | 0.01029 | 0.009732 | 0.01195 | 0.00799 |
| blocks.model_calibration_gain | 0.7726 | 0.7701 | 0.7115 | 0.8958 | 0.6053 | 0.5344 | 0.8398 |
| blocks.model_far_end_limit_mv | 6.474 | 6.511 | 8.09 | 5.168 | 9.196 | 10.43 | 5.957 |
| blocks.model_lock_ui | 640 | 864 | 656 | 704 | 704 | 688 | 736 |
| blocks.model_lock_trials | 2000 | 2000 | 2000 | 2000 | 2000 | 2000 | 2000 |
| blocks.model_lock_timeouts | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_cal_timeouts | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_largest_code_step | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| blocks.model_dither_ui | 0.1445 | 0.25 | 0.1329 | 0.1609 | 0.1435 | 0.1682 | 0.1404 |
| blocks.model_pi_inl_ui | 0.0475 | 0.0432 | 0.0571 | 0.0473 | 0.0469 | 0.0494 | 0.0454 |
| blocks.model_clock_spacing_ui | 0.0306 | 0.1976 | 0.0068 | 0.0726 | 0.0206 | 0.0727 | 0.0105 |
| blocks.model_eye_width_ui | 0.9465 | 0.9167 | 0.9621 | 0.9147 | 0.96 | 0.9594 | 0.8993 |
| blocks.model_eye_height_mv | 265.8 | 268.4 | 224.8 | 326.2 | 188.2 | 163.1 | 325.2 |
| blocks.model_stat_eye_width_ui | 0.8745 | 0.8419 | 0.8952 | 0.8509 | 0.8748 | 0.8599 | 0.8447 |
| blocks.model_timing_margin_ui | 0.5517 | 0.3196 | 0.5872 | 0.493 | 0.5561 | 0.4886 | 0.5289 |
| blocks.model_voltage_margin_mv | 112.8 | 99.93 | 94.58 | 143.9 | 72.04 | 60.36 | 147 |
| blocks.model_ber_estimate | 1e-30 | 1e-30 | 1e-30 | 1e-30 | 1e-30 | 1e-30 | 1e-30 |
| blocks.model_sj_tolerance_uipp | 0.55 | 0.35 | 0.6 | 0.45 | 0.55 | 0.5 | 0.45 |
| blocks.model_idle_recover_ui | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| blocks.model_idle_frequency_error_ppm | 23.71 | 16.35 | 27.52 | 21.8 | 25.61 | 17.98 | 21.8 |
| blocks.cpu_minutes | 36.49 | 35.34 | 38.76 | 38.34 | 37.91 | 36.98 | 65.57 |

## Figures, lane bench

| Figure | baseline tt | baseline ss | baseline ff | slow_cold ss_temp_-40.0 | fast_hot_low ff_temp_125.0_vdd_0.665 | passives_low ss_cscale_0.8_rscale_0.8 | passives_high ff_cscale_1.2_rscale_1.2 |
|---|---|---|---|---|---|---|---|
| lane.errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.bits | 136 | 144 | 136 | 144 | 136 | 144 | 136 |
| lane.eye_height_mv | 256.1 | 265.8 | 216.7 | 314.6 | 180.9 | 160.1 | 311.1 |
| lane.eye_width_ui | 0.9375 | 0.9133 | 0.9494 | 0.9098 | 0.9464 | 0.9488 | 0.8828 |
| lane.energy_pj_per_bit | 0.1389 | 0.1154 | 0.1718 | 0.1143 | 0.1411 | 0.1072 | 0.173 |
| lane.clock_input_pj_per_bit | 0.000914 | 0.000791 | 0.001036 | 0.000716 | 0.001102 | 0.000815 | 0.001056 |
| lane.edge_word_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.edge_bits_checked | 67 | 72 | 67 | 72 | 67 | 72 | 67 |
| lane.model_eye_width_ui | 0.9315 | 0.9078 | 0.9518 | 0.9059 | 0.9476 | 0.9441 | 0.8947 |
| lane.model_eye_width_error_pct | 0.64 | 0.61 | 0.25 | 0.43 | 0.12 | 0.5 | 1.35 |
| lane.model_sampling_offset_ui | 0.0348 | 0.1873 | 0.0144 | 0.0794 | 0.0366 | 0.1132 | 0.0217 |
| lane.model_offset_d0_ui | -0.0348 | -0.033 | -0.0144 | -0.0244 | -0.0366 | -0.0105 | -0.0217 |
| lane.model_offset_d1_ui | 0.0325 | 0.1873 | 0.0132 | 0.0794 | 0.0206 | 0.1132 | 0.0098 |
| lane.model_offset_e0_ui | -0.0338 | -0.0548 | -0.0077 | -0.0476 | -0.0416 | -0.0365 | -0.0133 |
| lane.model_offset_e1_ui | 0.0228 | 0.1528 | 0.0126 | 0.0412 | 0.0048 | 0.0711 | 0.0103 |
| lane.pi_data_code | 52 | 12 | 58 | 15 | 54 | 15 | 56 |
| lane.pi_edge_code | 4 | 28 | 10 | 31 | 6 | 31 | 8 |
| lane.trim_d0 | -2 | -2 | -2 | -2 | -2 | -1 | -2 |
| lane.trim_d1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 |
| lane.trim_e0 | 2 | 2 | 2 | 1 | 2 | 2 | 1 |
| lane.trim_e1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 |
| lane.simulated_bits | 220 | 220 | 220 | 220 | 220 | 220 | 220 |
| lane.cpu_minutes | 22.24 | 20.64 | 23.8 | 23.87 | 22.24 | 21.39 | 23.21 |
| lane.cpu_seconds_per_bit | 6.066 | 5.629 | 6.491 | 6.51 | 6.065 | 5.835 | 6.331 |
