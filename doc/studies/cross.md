# Crossed corners

Written by `python3 -m rowlock.studies table cross` from the runs below, made at commit 3844cc30fd53. Figures named model_ come from the model, fitted to the same corner's block runs; every other figure comes from the schematic. Row status is signoff's own table for each run.

| Run | What moves | Command | Exit | Bench CPU-minutes | Started |
|---|---|---|---|---|---|
| baseline | locked corners as they stand | `signoff sim signoff/rowlock.toml blocks lane --corner tt,ss,ff --out build/studies/baseline/signoff` | 1 | 63.3 | 2026-12-23 01:05 UTC |
| slow_cold | slow devices and passives, 0.665 V, -40 C | `signoff sim signoff/rowlock.toml blocks lane --corner ss --out build/studies/slow_cold/signoff --at temp=-40` | 0 | 20.5 | 2026-12-23 00:52 UTC |
| fast_hot_low | fast devices and passives, 0.665 V, 125 C | `signoff sim signoff/rowlock.toml blocks lane --corner ff --out build/studies/fast_hot_low/signoff --at vdd=0.665 --at temp=125` | 0 | 20.0 | 2026-12-23 00:52 UTC |
| passives_low | slow devices, 0.665 V, 125 C, passives 0.8 | `signoff sim signoff/rowlock.toml blocks lane --corner ss --out build/studies/passives_low/signoff --at rscale=0.8 --at cscale=0.8` | 0 | 19.0 | 2026-12-23 00:52 UTC |
| passives_high | fast devices, 0.735 V, -40 C, passives 1.2 | `signoff sim signoff/rowlock.toml blocks lane --corner ff --out build/studies/passives_high/signoff --at rscale=1.2 --at cscale=1.2` | 0 | 20.8 | 2026-12-23 00:52 UTC |

## Rows, baseline

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 136 | bits | ff | 136 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 217.52 | mV | ff | 217.52 | 264.98 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.2792 | pJ/bit | ff | 0.1748 | 0.2792 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.64 | % | tt | 0.23 | 0.64 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.0184 | UI | ss | 0.0023 | 0.0184 | met on the schematic |
| Slicers whose crossing code in the lane's offset run, read through dword and eword in the logic's slot order, differs from the code at their pins (schematic) | at most 0 | 0 | slicers | tt | 0 | 0 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 5.5662 | mV | tt | 4.8095 | 5.5662 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | tt | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 47.791 | ps | ss | 26.732 | 47.791 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 6.3163 | ps | ff | 5.7345 | 6.3163 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.0388 | ps | ss | 1.0388 | 1.9417 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 6.9177 | ps | ff | 5.7211 | 6.9177 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 0.84828 | ps | ss | 0.84828 | 1.7963 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt | 1 | 1 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | -3.5225 | ps | ss | -3.5225 | -2.4137 | met on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 4.9841 | ps | ss | 0.85935 | 4.9841 | missed on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 720 | UI | tt | 640 | 720 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | tt | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | tt | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.55 | UIpp | ff | 0.55 | 0.65 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.6069 | UI | ss | 0.6069 | 0.6261 | met on the schematic (stretch) |
| Bits of dword and eword whose slicer, traced by its trim signature in the lane's offset run, differs from the one the datasheet names (schematic) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |

## Rows, slow_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | ss temp=-40.0 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | ss temp=-40.0 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 144 | bits | ss temp=-40.0 | 144 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 314.01 | mV | ss temp=-40.0 | 314.01 | 314.01 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.1687 | pJ/bit | ss temp=-40.0 | 0.1687 | 0.1687 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.3 | % | ss temp=-40.0 | 0.3 | 0.3 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.0115 | UI | ss temp=-40.0 | 0.0115 | 0.0115 | met on the schematic |
| Slicers whose crossing code in the lane's offset run, read through dword and eword in the logic's slot order, differs from the code at their pins (schematic) | at most 0 | 0 | slicers | ss temp=-40.0 | 0 | 0 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | ss temp=-40.0 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 5.5634 | mV | ss temp=-40.0 | 5.5634 | 5.5634 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | ss temp=-40.0 | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 41.277 | ps | ss temp=-40.0 | 41.277 | 41.277 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 5.5918 | ps | ss temp=-40.0 | 5.5918 | 5.5918 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.1617 | ps | ss temp=-40.0 | 1.1617 | 1.1617 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ss temp=-40.0 | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 5.5406 | ps | ss temp=-40.0 | 5.5406 | 5.5406 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.0114 | ps | ss temp=-40.0 | 1.0114 | 1.0114 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ss temp=-40.0 | 1 | 1 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | -2.4852 | ps | ss temp=-40.0 | -2.4852 | -2.4852 | met on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 2.1368 | ps | ss temp=-40.0 | 2.1368 | 2.1368 | met on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 672 | UI | ss temp=-40.0 | 672 | 672 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | ss temp=-40.0 | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | ss temp=-40.0 | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.5 | UIpp | ss temp=-40.0 | 0.5 | 0.5 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.6112 | UI | ss temp=-40.0 | 0.6112 | 0.6112 | met on the schematic (stretch) |
| Bits of dword and eword whose slicer, traced by its trim signature in the lane's offset run, differs from the one the datasheet names (schematic) | at most 0 | 0 | bits | ss temp=-40.0 | 0 | 0 | met on the schematic |

## Rows, fast_hot_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | ff temp=125.0 vdd=0.665 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | ff temp=125.0 vdd=0.665 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 144 | bits | ff temp=125.0 vdd=0.665 | 144 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 181.01 | mV | ff temp=125.0 vdd=0.665 | 181.01 | 181.01 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.2232 | pJ/bit | ff temp=125.0 vdd=0.665 | 0.2232 | 0.2232 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.07 | % | ff temp=125.0 vdd=0.665 | 0.07 | 0.07 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.0155 | UI | ff temp=125.0 vdd=0.665 | 0.0155 | 0.0155 | met on the schematic |
| Slicers whose crossing code in the lane's offset run, read through dword and eword in the logic's slot order, differs from the code at their pins (schematic) | at most 0 | 0 | slicers | ff temp=125.0 vdd=0.665 | 0 | 0 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | ff temp=125.0 vdd=0.665 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 5.562 | mV | ff temp=125.0 vdd=0.665 | 5.562 | 5.562 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | ff temp=125.0 vdd=0.665 | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 31.898 | ps | ff temp=125.0 vdd=0.665 | 31.898 | 31.898 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 5.5528 | ps | ff temp=125.0 vdd=0.665 | 5.5528 | 5.5528 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 2.0821 | ps | ff temp=125.0 vdd=0.665 | 2.0821 | 2.0821 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ff temp=125.0 vdd=0.665 | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 5.8703 | ps | ff temp=125.0 vdd=0.665 | 5.8703 | 5.8703 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.806 | ps | ff temp=125.0 vdd=0.665 | 1.806 | 1.806 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ff temp=125.0 vdd=0.665 | 1 | 1 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | -2.6957 | ps | ff temp=125.0 vdd=0.665 | -2.6957 | -2.6957 | met on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 1.2092 | ps | ff temp=125.0 vdd=0.665 | 1.2092 | 1.2092 | met on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 688 | UI | ff temp=125.0 vdd=0.665 | 688 | 688 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | ff temp=125.0 vdd=0.665 | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | ff temp=125.0 vdd=0.665 | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.6 | UIpp | ff temp=125.0 vdd=0.665 | 0.6 | 0.6 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.656 | UI | ff temp=125.0 vdd=0.665 | 0.656 | 0.656 | met on the schematic (stretch) |
| Bits of dword and eword whose slicer, traced by its trim signature in the lane's offset run, differs from the one the datasheet names (schematic) | at most 0 | 0 | bits | ff temp=125.0 vdd=0.665 | 0 | 0 | met on the schematic |

## Rows, passives_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | ss cscale=0.8 rscale=0.8 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | ss cscale=0.8 rscale=0.8 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 144 | bits | ss cscale=0.8 rscale=0.8 | 144 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 158.78 | mV | ss cscale=0.8 rscale=0.8 | 158.78 | 158.78 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.167 | pJ/bit | ss cscale=0.8 rscale=0.8 | 0.167 | 0.167 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.39 | % | ss cscale=0.8 rscale=0.8 | 0.39 | 0.39 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.0173 | UI | ss cscale=0.8 rscale=0.8 | 0.0173 | 0.0173 | met on the schematic |
| Slicers whose crossing code in the lane's offset run, read through dword and eword in the logic's slot order, differs from the code at their pins (schematic) | at most 0 | 0 | slicers | ss cscale=0.8 rscale=0.8 | 0 | 0 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | ss cscale=0.8 rscale=0.8 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 5.1826 | mV | ss cscale=0.8 rscale=0.8 | 5.1826 | 5.1826 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | ss cscale=0.8 rscale=0.8 | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 43.525 | ps | ss cscale=0.8 rscale=0.8 | 43.525 | 43.525 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 5.4598 | ps | ss cscale=0.8 rscale=0.8 | 5.4598 | 5.4598 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.3102 | ps | ss cscale=0.8 rscale=0.8 | 1.3102 | 1.3102 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ss cscale=0.8 rscale=0.8 | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 5.4954 | ps | ss cscale=0.8 rscale=0.8 | 5.4954 | 5.4954 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.1155 | ps | ss cscale=0.8 rscale=0.8 | 1.1155 | 1.1155 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ss cscale=0.8 rscale=0.8 | 1 | 1 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | -2.8499 | ps | ss cscale=0.8 rscale=0.8 | -2.8499 | -2.8499 | met on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 3.1854 | ps | ss cscale=0.8 rscale=0.8 | 3.1854 | 3.1854 | met on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 688 | UI | ss cscale=0.8 rscale=0.8 | 688 | 688 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | ss cscale=0.8 rscale=0.8 | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | ss cscale=0.8 rscale=0.8 | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.55 | UIpp | ss cscale=0.8 rscale=0.8 | 0.55 | 0.55 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.6697 | UI | ss cscale=0.8 rscale=0.8 | 0.6697 | 0.6697 | met on the schematic (stretch) |
| Bits of dword and eword whose slicer, traced by its trim signature in the lane's offset run, differs from the one the datasheet names (schematic) | at most 0 | 0 | bits | ss cscale=0.8 rscale=0.8 | 0 | 0 | met on the schematic |

## Rows, passives_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | ff cscale=1.2 rscale=1.2 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | ff cscale=1.2 rscale=1.2 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 144 | bits | ff cscale=1.2 rscale=1.2 | 144 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 310.69 | mV | ff cscale=1.2 rscale=1.2 | 310.69 | 310.69 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.2779 | pJ/bit | ff cscale=1.2 rscale=1.2 | 0.2779 | 0.2779 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 1.13 | % | ff cscale=1.2 rscale=1.2 | 1.13 | 1.13 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.0437 | UI | ff cscale=1.2 rscale=1.2 | 0.0437 | 0.0437 | met on the schematic |
| Slicers whose crossing code in the lane's offset run, read through dword and eword in the logic's slot order, differs from the code at their pins (schematic) | at most 0 | 0 | slicers | ff cscale=1.2 rscale=1.2 | 0 | 0 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | ff cscale=1.2 rscale=1.2 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 5.5627 | mV | ff cscale=1.2 rscale=1.2 | 5.5627 | 5.5627 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | ff cscale=1.2 rscale=1.2 | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 29.405 | ps | ff cscale=1.2 rscale=1.2 | 29.405 | 29.405 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 6.1877 | ps | ff cscale=1.2 rscale=1.2 | 6.1877 | 6.1877 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.8961 | ps | ff cscale=1.2 rscale=1.2 | 1.8961 | 1.8961 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ff cscale=1.2 rscale=1.2 | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 6.1778 | ps | ff cscale=1.2 rscale=1.2 | 6.1778 | 6.1778 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.3086 | ps | ff cscale=1.2 rscale=1.2 | 1.3086 | 1.3086 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | ff cscale=1.2 rscale=1.2 | 1 | 1 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | -2.5168 | ps | ff cscale=1.2 rscale=1.2 | -2.5168 | -2.5168 | met on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 1.3191 | ps | ff cscale=1.2 rscale=1.2 | 1.3191 | 1.3191 | met on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 768 | UI | ff cscale=1.2 rscale=1.2 | 768 | 768 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | ff cscale=1.2 rscale=1.2 | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | ff cscale=1.2 rscale=1.2 | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.55 | UIpp | ff cscale=1.2 rscale=1.2 | 0.55 | 0.55 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.5691 | UI | ff cscale=1.2 rscale=1.2 | 0.5691 | 0.5691 | met on the schematic (stretch) |
| Bits of dword and eword whose slicer, traced by its trim signature in the lane's offset run, differs from the one the datasheet names (schematic) | at most 0 | 0 | bits | ff cscale=1.2 rscale=1.2 | 0 | 0 | met on the schematic |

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
| blocks.slicer_residual_mv | 5.566 | 5.555 | 4.81 | 5.563 | 5.562 | 5.183 | 5.563 |
| blocks.slicer_samples | 20 | 20 | 20 | 20 | 20 | 20 | 20 |
| blocks.slicer_offset_sigma_mv | 14.05 | 14.45 | 13.89 | 13.47 | 15.22 | 14.6 | 13.87 |
| blocks.slicer_offset_mean_mv | -1.159 | -1.735 | -1.035 | -0.7128 | -1.793 | -1.635 | -0.9738 |
| blocks.slicer_resolve_ps | 35.19 | 47.79 | 26.73 | 41.28 | 31.9 | 43.52 | 29.41 |
| blocks.slicer_power_uw | 30.23 | 30.12 | 32.03 | 26.21 | 30.33 | 26.31 | 36.44 |
| blocks.slicer_input_cap_ff | 0.4539 | 0.3762 | 0.4596 | 0.402 | 0.4948 | 0.3733 | 0.4804 |
| blocks.slicer_trim_lsb_mv | 11.68 | 12.3 | 10.54 | 11.48 | 11.65 | 11.44 | 11.64 |
| blocks.slicer_trim_half_mv | 5.842 | 6.153 | 5.269 | 5.738 | 6.583 | 5.719 | 5.822 |
| blocks.slicer_sampling_delay_ps | 7.257 | 9.391 | 5.533 | 9.675 | 5.587 | 8.317 | 6.687 |
| blocks.slicer_aperture_ps | 14.39 | 18.14 | 11.88 | 16.89 | 13.12 | 16.27 | 13.13 |
| blocks.slicer_noise_mv | 1.308 | 1.738 | 1.11 | 1.079 | 1.669 | 1.754 | 1.002 |
| blocks.cal_gate_ohms | 886.6 | 1339 | 575.1 | 1154 | 808.7 | 1339 | 575.1 |
| blocks.ctle_offset_sigma_mv | 10.41 | 9.234 | 11.18 | 10.96 | 9.108 | 7.664 | 14.58 |
| blocks.ctle_offset_samples | 30 | 30 | 30 | 30 | 30 | 30 | 30 |
| blocks.offset_sigma_combined_mv | 17.49 | 17.15 | 17.83 | 17.37 | 17.74 | 16.49 | 20.12 |
| blocks.trim_range_sigma | 4.677 | 5.023 | 4.137 | 4.626 | 4.596 | 4.855 | 4.051 |
| blocks.model_cal_timeout_fraction | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_cal_lanes | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| blocks.pi_data_step_max_ps | 5.948 | 5.735 | 6.316 | 5.592 | 5.553 | 5.46 | 6.188 |
| blocks.pi_data_step_min_ps | 1.942 | 1.039 | 1.453 | 1.162 | 2.082 | 1.31 | 1.896 |
| blocks.pi_data_turns | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| blocks.pi_data_inl_ps | 3.382 | 2.799 | 4.847 | 2.569 | 3.146 | 2.418 | 4.453 |
| blocks.pi_data_code0_ps | 118.9 | 154.2 | 92.48 | 138.5 | 112.1 | 143.1 | 100.1 |
| blocks.pi_data_power_uw | 578.2 | 468.6 | 723.6 | 469 | 576.2 | 432.2 | 787.5 |
| blocks.pi_data_clkb_skew_ps | -0.8223 | -0.7981 | -0.9086 | -0.5404 | -1.055 | -0.8026 | -0.577 |
| blocks.pi_data_pair_spacing_ps | -2.535 | -3.522 | -2.414 | -2.485 | -2.696 | -2.85 | -2.517 |
| blocks.pi_edge_step_max_ps | 6.058 | 5.721 | 6.918 | 5.541 | 5.87 | 5.495 | 6.178 |
| blocks.pi_edge_step_min_ps | 1.796 | 0.8483 | 1.505 | 1.011 | 1.806 | 1.115 | 1.309 |
| blocks.pi_edge_turns | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| blocks.pi_edge_inl_ps | 3.074 | 2.691 | 5.252 | 2.414 | 3.183 | 2.249 | 4.448 |
| blocks.pi_edge_code0_ps | 117.7 | 152.4 | 91.79 | 136.9 | 111.1 | 141.6 | 99.5 |
| blocks.pi_edge_power_uw | 579.5 | 470.3 | 725.3 | 470 | 577.9 | 433.5 | 789.1 |
| blocks.pi_edge_clkb_skew_ps | 1.626 | 4.92 | 0.7111 | 2.702 | 1.494 | 3.097 | 1.217 |
| blocks.pi_edge_pair_spacing_ps | 1.306 | 4.984 | 0.8593 | 2.137 | 1.209 | 3.185 | 1.319 |
| blocks.model_ctle_gain | 0.8419 | 0.7557 | 0.8927 | 0.8847 | 0.7433 | 0.6424 | 0.8682 |
| blocks.model_ctle_zero0_ghz | 0.8911 | 0.6116 | 1.396 | 0.6293 | 1.368 | 1.337 | 0.5212 |
| blocks.model_ctle_pole0_ghz | 2.122 | 1.316 | 3.573 | 1.567 | 2.926 | 2.482 | 1.777 |
| blocks.model_ctle_pole1_ghz | 96.67 | 82.82 | 119.6 | 80.56 | 125.4 | 131.2 | 76.27 |
| blocks.model_ctle_pole2_ghz | 624.1 | 473.8 | 758.5 | 631.7 | 534 | 456.8 | 751.1 |
| blocks.model_ctle_fit_max_error | 0.008864 | 0.01657 | 0.005204 | 0.009976 | 0.009306 | 0.01169 | 0.00755 |
| blocks.model_calibration_gain | 0.7726 | 0.7701 | 0.7115 | 0.8958 | 0.6053 | 0.5344 | 0.8398 |
| blocks.model_far_end_limit_mv | 5.739 | 5.772 | 7.295 | 4.953 | 7.332 | 9.015 | 5.284 |
| blocks.model_lock_ui | 720 | 640 | 688 | 672 | 688 | 688 | 768 |
| blocks.model_lock_trials | 2000 | 2000 | 2000 | 2000 | 2000 | 2000 | 2000 |
| blocks.model_lock_timeouts | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_cal_timeouts | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_largest_code_step | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| blocks.model_dither_ui | 0.1172 | 0.1149 | 0.1237 | 0.1121 | 0.1053 | 0.0977 | 0.1209 |
| blocks.model_pi_inl_ui | 0.0307 | 0.0246 | 0.0459 | 0.0226 | 0.0301 | 0.0213 | 0.0402 |
| blocks.model_clock_spacing_ui | 0.0066 | 0.0064 | 0.0073 | 0.0043 | 0.0084 | 0.0064 | 0.0046 |
| blocks.model_eye_width_ui | 0.9457 | 0.9154 | 0.9617 | 0.9136 | 0.9596 | 0.9588 | 0.8985 |
| blocks.model_eye_height_mv | 265.8 | 266.3 | 224.8 | 325.6 | 188.2 | 162.8 | 325.2 |
| blocks.model_stat_eye_width_ui | 0.8762 | 0.853 | 0.8933 | 0.8485 | 0.8828 | 0.8695 | 0.8406 |
| blocks.model_timing_margin_ui | 0.6261 | 0.6069 | 0.6096 | 0.6112 | 0.656 | 0.6697 | 0.5691 |
| blocks.model_voltage_margin_mv | 114.6 | 123.2 | 94.38 | 143.5 | 75.58 | 63.55 | 144.6 |
| blocks.model_ber_estimate | 1e-30 | 1e-30 | 1e-30 | 1e-30 | 1e-30 | 1e-30 | 1e-30 |
| blocks.model_sj_tolerance_uipp | 0.65 | 0.6 | 0.55 | 0.5 | 0.6 | 0.55 | 0.55 |
| blocks.model_idle_recover_ui | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| blocks.model_idle_frequency_error_ppm | 19.89 | 16.08 | 23.71 | 16.08 | 19.89 | 17.98 | 19.89 |
| blocks.cpu_minutes | 4.674 | 4.642 | 4.783 | 4.945 | 4.861 | 4.791 | 4.985 |

## Figures, lane bench

| Figure | baseline tt | baseline ss | baseline ff | slow_cold ss_temp_-40.0 | fast_hot_low ff_temp_125.0_vdd_0.665 | passives_low ss_cscale_0.8_rscale_0.8 | passives_high ff_cscale_1.2_rscale_1.2 |
|---|---|---|---|---|---|---|---|
| lane.errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.bits | 144 | 144 | 136 | 144 | 144 | 144 | 144 |
| lane.eye_height_mv | 255.2 | 265 | 217.5 | 314 | 181 | 158.8 | 310.7 |
| lane.eye_width_ui | 0.9375 | 0.9111 | 0.9496 | 0.9086 | 0.947 | 0.9478 | 0.8847 |
| lane.energy_pj_per_bit | 0.2139 | 0.1748 | 0.2792 | 0.1687 | 0.2232 | 0.167 | 0.2779 |
| lane.clock_input_pj_per_bit | 0.001774 | 0.001607 | 0.002037 | 0.001485 | 0.001922 | 0.001592 | 0.002098 |
| lane.edge_word_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.edge_bits_checked | 72 | 72 | 67 | 72 | 72 | 72 | 72 |
| lane.offset_word_slot_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.offset_slot_identity_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.word_capture_setup_ps | 497.3 | 492.9 | 498.4 | 495.9 | 497.4 | 493.6 | 499.2 |
| lane.word_capture_hold_ps | 487.5 | 480.6 | 491.6 | 484.6 | 488 | 482.9 | 490.2 |
| lane.model_eye_width_ui | 0.9315 | 0.9078 | 0.9518 | 0.9059 | 0.9476 | 0.9441 | 0.8947 |
| lane.model_eye_width_error_pct | 0.64 | 0.37 | 0.23 | 0.3 | 0.07 | 0.39 | 1.13 |
| lane.model_sampling_offset_ui | 0.0023 | 0.0184 | 0.018 | 0.0115 | 0.0155 | 0.0173 | 0.0437 |
| lane.model_offset_d0_ui | 0.0023 | 0.0184 | -0.0146 | 0.0115 | -0.0106 | 0.0173 | -0.0408 |
| lane.model_offset_d1_ui | -0.0011 | 0.0103 | -0.018 | 0.0106 | -0.0155 | 0.0107 | -0.0437 |
| lane.model_offset_e0_ui | 0.007 | 0.0051 | -0.0049 | -0.0009 | -0.0051 | 0.0004 | -0.0309 |
| lane.model_offset_e1_ui | -0.0124 | -0.0236 | -0.0201 | -0.0248 | -0.024 | -0.025 | -0.0467 |
| lane.pi_data_code | 52 | 11 | 56 | 15 | 53 | 13 | 55 |
| lane.pi_edge_code | 4 | 27 | 8 | 31 | 5 | 29 | 7 |
| lane.trim_d0 | -1 | -1 | -1 | -2 | -1 | -1 | -1 |
| lane.trim_d1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 |
| lane.trim_e0 | 1 | 1 | 1 | 1 | 2 | 2 | 1 |
| lane.trim_e1 | -1 | -1 | -1 | -1 | -1 | -1 | -1 |
| lane.simulated_bits | 270 | 270 | 270 | 270 | 270 | 270 | 270 |
| lane.cpu_minutes | 14.32 | 13.08 | 21.76 | 15.57 | 15.1 | 14.18 | 15.77 |
| lane.cpu_seconds_per_bit | 3.182 | 2.906 | 4.837 | 3.46 | 3.355 | 3.151 | 3.504 |
