# Doubled wire loads

Written by `python3 -m rowlock.studies table wireload` from the runs below, made at commit 89a4d98cf01c. Figures named model_ come from the model, fitted to the same corner's block runs; every other figure comes from the schematic. Row status is signoff's own table for each run.

| Run | What moves | Command | Exit | Bench CPU-minutes | Started |
|---|---|---|---|---|---|
| baseline | locked corners as they stand | `signoff run signoff/rowlock.toml --release` | 1 | 177.3 | 2026-12-21 06:22 UTC (last bench log) |
| wscale2 | every estimated wire load doubled | `signoff sim signoff/rowlock.toml blocks lane --corner tt,ss,ff --out build/studies/wscale2/signoff --at wscale=2` | 1 | 144.6 | 2026-12-21 05:40 UTC |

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

## Rows, wscale2

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | tt wscale=2.0 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | tt wscale=2.0 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 136 | bits | tt wscale=2.0 | 136 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 217.63 | mV | ff wscale=2.0 | 217.63 | 258.87 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.1773 | pJ/bit | ff wscale=2.0 | 0.1199 | 0.1773 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.65 | % | tt wscale=2.0 | 0.17 | 0.65 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.2039 | UI | ss wscale=2.0 | 0.0501 | 0.2039 | missed on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | tt wscale=2.0 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 |  | mV |  |  |  | not measured |
| Mismatch samples behind the residual offset (schematic) | at least 20 |  | samples |  |  |  | not measured |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 |  | ps |  |  |  | not measured |
| Data PI largest step over 64 codes (schematic) | at most 8 |  | ps |  |  |  | not measured |
| Data PI smallest step, monotonic (schematic) | at least 0 |  | ps |  |  |  | not measured |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 |  | turns |  |  |  | not measured |
| Edge PI largest step over 64 codes (schematic) | at most 8 |  | ps |  |  |  | not measured |
| Edge PI smallest step, monotonic (schematic) | at least 0 |  | ps |  |  |  | not measured |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 |  | turns |  |  |  | not measured |
| Largest clk_d period error on one- and two-code steps across quadrants and the wrap (schematic) | at most 8 |  | ps |  |  |  | not measured |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 |  | ps |  |  |  | not measured |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 |  | ps |  |  |  | not measured |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 |  | UI |  |  |  | not measured |
| Random start phases behind the lock time (model) | at least 1000 |  | trials |  |  |  | not measured |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 |  | UI |  |  |  | not measured |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 |  | UIpp |  |  |  | not measured (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 |  | UI |  |  |  | not measured (stretch) |

## Figures, blocks bench

| Figure | baseline tt | baseline ss | baseline ff | wscale2 tt_wscale_2.0 | wscale2 ss_wscale_2.0 | wscale2 ff_wscale_2.0 |
|---|---|---|---|---|---|---|
| blocks.ctle_peaking_db | 6.663 | 6.298 | 6.106 | 6.661 | 6.294 | 6.105 |
| blocks.ctle_dc_gain_db | -1.494 | -2.432 | -0.9856 | -1.494 | -2.432 | -0.9856 |
| blocks.ctle_zero_ghz | 1.106 | 0.8108 | 1.673 | 1.105 | 0.8106 | 1.672 |
| blocks.ctle_out_cm_v | 0.5051 | 0.4781 | 0.5365 | 0.5051 | 0.4781 | 0.5365 |
| blocks.ctle_power_uw | 391.4 | 296.6 | 524.2 | 391.4 | 296.6 | 524.2 |
| blocks.ctle_input_cap_ff | 2.043 | 2.034 | 2.089 | 2.043 | 2.034 | 2.089 |
| blocks.ctle_noise_uv_rms | 1103 | 1293 | 918.5 | 1100 | 1289 | 917.5 |
| blocks.ctle_offset_mv | -10.03 | -9.444 | -10.26 | -10.03 | -9.444 | -10.26 |
| blocks.slicer_residual_mv | 4.999 | 4.986 | 4.244 | 3.115 | 3.847 | 2.738 |
| blocks.slicer_samples | 20 | 20 | 20 | 20 | 20 | 20 |
| blocks.slicer_offset_sigma_mv | 13.94 | 14.64 | 13.47 | 13.78 | 14.44 | 13.45 |
| blocks.slicer_offset_mean_mv | -1.118 | -1.483 | -0.8136 | -1.111 | -1.437 | -0.8189 |
| blocks.slicer_resolve_ps | 32.95 | 46.17 | 24.02 | 36.51 | 51.96 | 26.11 |
| blocks.slicer_power_uw | 27.96 | 28.34 | 28.47 | 30.96 | 31.62 | 31.05 |
| blocks.slicer_input_cap_ff | 0.3792 | 0.3475 | 0.4286 | 0.3861 | 0.3549 | 0.4359 |
| blocks.slicer_trim_lsb_mv | 10.24 | 11.13 | 8.797 | 6.589 | 6.812 | 5.817 |
| blocks.slicer_trim_half_mv | 5.121 | 5.564 | 4.399 | 3.294 | 3.406 | 2.909 |
| blocks.slicer_sampling_delay_ps | 6.634 | 8.141 | 4.284 | 6.934 | 8.872 | 4.72 |
| blocks.slicer_aperture_ps | 12.51 | 15.65 | 10.63 | 13.77 | 17.52 | 10.63 |
| blocks.slicer_noise_mv | 1.434 | 1.799 | 1.277 | 1.312 | 1.629 | 1.177 |
| blocks.cal_gate_ohms | 886.6 | 1339 | 575.1 | 886.6 | 1339 | 575.1 |
| blocks.ctle_offset_sigma_mv | 10.41 | 9.234 | 11.18 | 10.41 | 9.234 | 11.18 |
| blocks.ctle_offset_samples | 30 | 30 | 30 | 30 | 30 | 30 |
| blocks.offset_sigma_combined_mv | 17.4 | 17.31 | 17.51 | 17.27 | 17.14 | 17.49 |
| blocks.trim_range_sigma | 4.121 | 4.5 | 3.518 | 2.67 | 2.783 | 2.328 |
| blocks.model_cal_timeout_fraction | 0 | 0 | 0 | 0.006 | 0.004 | 0.019 |
| blocks.model_cal_lanes | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| blocks.pi_data_step_max_ps | 6.739 | 6.839 | 7.614 | 6.462 | 7.352 | 7.62 |
| blocks.pi_data_step_min_ps | 1.555 | 1.906 | 1.123 | 1.612 | 1.391 | 1.212 |
| blocks.pi_data_turns | 1 | 1 | 1 | 1 | 1 | 1 |
| blocks.pi_data_inl_ps | 5.508 | 4.872 | 6.988 | 5.427 | 5.425 | 6.59 |
| blocks.pi_data_code0_ps | 111.9 | 141.1 | 83.7 | 122.2 | 152.2 | 90.82 |
| blocks.pi_data_power_uw | 288 | 243.1 | 329.9 | 297.6 | 250 | 340.6 |
| blocks.pi_data_clkb_skew_ps | 3.83 | 24.7 | 0.85 | 4.368 | 33.58 | 0.9778 |
| blocks.pi_data_pair_spacing_ps | 7.611 | 28.65 | -4.451 | 8.186 | 39.07 | -3.994 |
| blocks.pi_edge_step_max_ps | 6.505 | 6.504 | 7.684 | 6.305 | 7.089 | 7.768 |
| blocks.pi_edge_step_min_ps | 1.486 | 1.612 | 1.148 | 1.577 | 1.796 | 1.216 |
| blocks.pi_edge_turns | 1 | 1 | 1 | 1 | 1 | 1 |
| blocks.pi_edge_inl_ps | 5.346 | 4.292 | 7.05 | 5.124 | 4.398 | 6.539 |
| blocks.pi_edge_code0_ps | 111.7 | 142.3 | 83.34 | 122.1 | 154.4 | 90.48 |
| blocks.pi_edge_power_uw | 287.7 | 243.7 | 329.2 | 297.3 | 251 | 339.9 |
| blocks.pi_edge_clkb_skew_ps | 3.055 | 21.11 | 0.6271 | 3.744 | 27.62 | 0.593 |
| blocks.pi_edge_pair_spacing_ps | 5.941 | 23.55 | -4.688 | 6.38 | 31.72 | -4.12 |
| blocks.pi_step_period_error_ps | 3.616 | 5.078 | 2.672 | 4.419 |  | 3.2 |
| blocks.pi_step_changes | 16 | 16 | 16 | 16 |  | 16 |
| blocks.pi_clk_d_period_error_ps | -3.416 | 4.824 | 2.542 | 4.242 |  | 3.01 |
| blocks.pi_clk_e_period_error_ps | -3.616 | 5.078 | 2.672 | 4.419 |  | 3.2 |
| blocks.pi_code_arrival_first_ps | 113.2 | 160.3 | 83.46 | 139.7 |  | 98.25 |
| blocks.pi_code_arrival_last_ps | 129.7 | 182.3 | 96.25 | 158.8 |  | 112.5 |
| blocks.pi_data_capture_first_ps | 237.9 | 234.2 | 240.6 | 235.7 |  | 239 |
| blocks.pi_data_capture_last_ps | 245.3 | 242.8 | 246.8 | 243.7 |  | 246 |
| blocks.pi_edge_capture_first_ps | 49.67 | 43.32 | 52.86 | 46.79 |  | 51.51 |
| blocks.pi_edge_capture_last_ps | 54.11 | 51.95 | 56.5 | 52.2 |  | 55.35 |
| blocks.pi_code_setup_ps | 110.7 | 54.54 | 146.3 | 79.53 |  | 128.9 |
| blocks.pi_code_hold_ps | 62.04 | 113.5 | 29 | 90.96 |  | 45.11 |
| blocks.coderegister_setup_margin_ps | 867.1 | 816.5 | 901.3 | 858.7 |  | 896.3 |
| blocks.coderegister_hold_margin_ps | 1007 | 1008 | 1006 | 1008 |  | 1006 |
| blocks.coderegister_power_uw | 4.143 | 4.187 | 4.6 | 5.287 |  | 5.589 |
| blocks.coderegister_launch_short_ps | 0 | 0 | 0 | 0 |  | 0 |
| blocks.coderegister_launch_short_skew_ps | 30.03 | 41.23 | 22.5 | 31.81 |  | 23.64 |
| blocks.coderegister_launch_long_ps | 93.71 | 129.9 | 70.01 | 99.83 |  | 73.56 |
| blocks.coderegister_launch_long_skew_ps | 121.7 | 168.8 | 91.07 | 129.7 |  | 95.56 |
| blocks.model_ctle_gain | 0.8419 | 0.7557 | 0.8927 | 0.8419 |  | 0.8927 |
| blocks.model_ctle_zero0_ghz | 0.8909 | 0.6115 | 1.396 | 0.8905 |  | 1.395 |
| blocks.model_ctle_pole0_ghz | 2.122 | 1.315 | 3.572 | 2.12 |  | 3.57 |
| blocks.model_ctle_pole1_ghz | 96.74 | 82.99 | 119.5 | 85.96 |  | 108.7 |
| blocks.model_ctle_pole2_ghz | 625.8 | 471.6 | 767.6 | 631.9 |  | 772.3 |
| blocks.model_ctle_fit_max_error | 0.009234 | 0.01678 | 0.005603 | 0.009621 |  | 0.005832 |
| blocks.model_calibration_gain | 0.7726 | 0.7701 | 0.7115 | 0.7726 |  | 0.7115 |
| blocks.model_far_end_limit_mv | 6.474 | 6.511 | 8.09 | 8.912 |  | 10.21 |
| blocks.model_lock_ui | 640 | 864 | 656 | 672 |  | 656 |
| blocks.model_lock_trials | 2000 | 2000 | 2000 | 2000 |  | 2000 |
| blocks.model_lock_timeouts | 0 | 0 | 0 | 0 |  | 0 |
| blocks.model_cal_timeouts | 0 | 0 | 0 | 0 |  | 0 |
| blocks.model_largest_code_step | 2 | 2 | 2 | 2 |  | 2 |
| blocks.model_dither_ui | 0.1445 | 0.25 | 0.1329 | 0.1405 |  | 0.1501 |
| blocks.model_pi_inl_ui | 0.0475 | 0.0432 | 0.0571 | 0.0493 |  | 0.053 |
| blocks.model_clock_spacing_ui | 0.0306 | 0.1976 | 0.0068 | 0.0349 |  | 0.0078 |
| blocks.model_eye_width_ui | 0.9465 | 0.9167 | 0.9621 | 0.9459 |  | 0.9621 |
| blocks.model_eye_height_mv | 265.8 | 268.4 | 224.8 | 265.8 |  | 224.8 |
| blocks.model_stat_eye_width_ui | 0.8745 | 0.8419 | 0.8952 | 0.8798 |  | 0.8946 |
| blocks.model_timing_margin_ui | 0.5517 | 0.3196 | 0.5872 | 0.5603 |  | 0.5506 |
| blocks.model_voltage_margin_mv | 112.8 | 99.93 | 94.58 | 116.3 |  | 94.53 |
| blocks.model_ber_estimate | 1e-30 | 1e-30 | 1e-30 | 1e-30 |  | 1e-30 |
| blocks.model_sj_tolerance_uipp | 0.55 | 0.35 | 0.6 | 0.55 |  | 0.55 |
| blocks.model_idle_recover_ui | 16 | 16 | 16 | 16 |  | 16 |
| blocks.model_idle_frequency_error_ppm | 23.71 | 16.35 | 27.52 | 25.61 |  | 25.61 |
| blocks.cpu_minutes | 36.49 | 35.34 | 38.76 | 37.42 |  | 39.29 |

## Figures, lane bench

| Figure | baseline tt | baseline ss | baseline ff | wscale2 tt_wscale_2.0 | wscale2 ss_wscale_2.0 | wscale2 ff_wscale_2.0 |
|---|---|---|---|---|---|---|
| lane.errors | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.bits | 136 | 144 | 136 | 136 | 144 | 136 |
| lane.eye_height_mv | 256.1 | 265.8 | 216.7 | 257.1 | 258.9 | 217.6 |
| lane.eye_width_ui | 0.9375 | 0.9133 | 0.9494 | 0.9375 | 0.9133 | 0.9501 |
| lane.energy_pj_per_bit | 0.1389 | 0.1154 | 0.1718 | 0.1397 | 0.1199 | 0.1773 |
| lane.clock_input_pj_per_bit | 0.000914 | 0.000791 | 0.001036 | 0.000981 | 0.000892 | 0.001094 |
| lane.edge_word_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.edge_bits_checked | 67 | 72 | 67 | 67 | 72 | 67 |
| lane.model_eye_width_ui | 0.9315 | 0.9078 | 0.9518 | 0.9313 | 0.9076 | 0.9517 |
| lane.model_eye_width_error_pct | 0.64 | 0.61 | 0.25 | 0.65 | 0.63 | 0.17 |
| lane.model_sampling_offset_ui | 0.0348 | 0.1873 | 0.0144 | 0.0501 | 0.2039 | 0.0641 |
| lane.model_offset_d0_ui | -0.0348 | -0.033 | -0.0144 | -0.0501 | -0.2039 | -0.0641 |
| lane.model_offset_d1_ui | 0.0325 | 0.1873 | 0.0132 | 0.0193 | 0.0718 | -0.0376 |
| lane.model_offset_e0_ui | -0.0338 | -0.0548 | -0.0077 | -0.0555 | -0.1896 | -0.0624 |
| lane.model_offset_e1_ui | 0.0228 | 0.1528 | 0.0126 | 0.0021 | 0.0737 | -0.044 |
| lane.pi_data_code | 52 | 12 | 58 | 49 | 5 | 55 |
| lane.pi_edge_code | 4 | 28 | 10 | 1 | 21 | 7 |
| lane.trim_d0 | -2 | -2 | -2 | -2 | -3 | -3 |
| lane.trim_d1 | -1 | -1 | -1 | -1 | -1 | -1 |
| lane.trim_e0 | 2 | 2 | 2 | 2 | 3 | 2 |
| lane.trim_e1 | -1 | -1 | -1 | -2 | -2 | -2 |
| lane.simulated_bits | 220 | 220 | 220 | 220 | 220 | 220 |
| lane.cpu_minutes | 22.24 | 20.64 | 23.8 | 22.43 | 21 | 24.44 |
| lane.cpu_seconds_per_bit | 6.066 | 5.629 | 6.491 | 6.116 | 5.726 | 6.665 |

## Calibration and sampling, baseline

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim LSB (mV) (`blocks.slicer_trim_lsb_mv`) | 10.24 | 11.13 | 8.797 |
| CTLE output offset sigma over 30 copies (mV) (`blocks.ctle_offset_sigma_mv`) | 10.41 | 9.234 | 11.18 |
| Slicer offset sigma over 20 seeds (mV) (`blocks.slicer_offset_sigma_mv`) | 13.94 | 14.64 | 13.47 |
| Combined offset sigma (mV) (`blocks.offset_sigma_combined_mv`) | 17.4 | 17.31 | 17.51 |
| Trim range, +7 LSB over the combined sigma (`blocks.trim_range_sigma`) | 4.121 | 4.5 | 3.518 |
| Share of 1,000 drawn lanes that end in cal_timeout (model) (`blocks.model_cal_timeout_fraction`) | 0 | 0 | 0 |
| Cal gate on resistance (ohm) (`blocks.cal_gate_ohms`) | 886.6 | 1339 | 575.1 |
| d0 sampling offset from the eye centre, late positive (UI, model) (`lane.model_offset_d0_ui`) | -0.0348 | -0.033 | -0.0144 |
| d1 sampling offset from the eye centre, late positive (UI, model) (`lane.model_offset_d1_ui`) | +0.0325 | +0.1873 | +0.0132 |
| clk_db spacing from half a period, worst code (ps) (`blocks.pi_data_pair_spacing_ps`) | 7.611 | 28.65 | -4.451 |
| clk_eb spacing from half a period, worst code (ps) (`blocks.pi_edge_pair_spacing_ps`) | 5.941 | 23.55 | -4.688 |

## Calibration and sampling, wscale2

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim LSB (mV) (`blocks.slicer_trim_lsb_mv`) | 6.589 | 6.812 | 5.817 |
| CTLE output offset sigma over 30 copies (mV) (`blocks.ctle_offset_sigma_mv`) | 10.41 | 9.234 | 11.18 |
| Slicer offset sigma over 20 seeds (mV) (`blocks.slicer_offset_sigma_mv`) | 13.78 | 14.44 | 13.45 |
| Combined offset sigma (mV) (`blocks.offset_sigma_combined_mv`) | 17.27 | 17.14 | 17.49 |
| Trim range, +7 LSB over the combined sigma (`blocks.trim_range_sigma`) | 2.67 | 2.783 | 2.328 |
| Share of 1,000 drawn lanes that end in cal_timeout (model) (`blocks.model_cal_timeout_fraction`) | 0.006 | 0.004 | 0.019 |
| Cal gate on resistance (ohm) (`blocks.cal_gate_ohms`) | 886.6 | 1339 | 575.1 |
| d0 sampling offset from the eye centre, late positive (UI, model) (`lane.model_offset_d0_ui`) | -0.0501 | -0.2039 | -0.0641 |
| d1 sampling offset from the eye centre, late positive (UI, model) (`lane.model_offset_d1_ui`) | +0.0193 | +0.0718 | -0.0376 |
| clk_db spacing from half a period, worst code (ps) (`blocks.pi_data_pair_spacing_ps`) | 8.186 | 39.07 | -3.994 |
| clk_eb spacing from half a period, worst code (ps) (`blocks.pi_edge_pair_spacing_ps`) | 6.38 | 31.72 | -4.12 |
