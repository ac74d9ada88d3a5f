# Doubled wire loads

Written by `python3 -m rowlock.studies table wireload` from the runs below, made at commit bf87f3d44169. Figures named model_ come from the model, fitted to the same corner's block runs; every other figure comes from the schematic. Row status is signoff's own table for each run.

| Run | What moves | Command | Exit | Bench CPU-minutes | Started |
|---|---|---|---|---|---|
| baseline | locked corners as they stand | `signoff sim signoff/rowlock.toml blocks lane --corner tt,ss,ff --out build/studies/baseline/signoff` | 1 | 93.6 | 2026-12-20 20:15 UTC |
| wscale2 | every estimated wire load doubled | `signoff sim signoff/rowlock.toml blocks lane --corner tt,ss,ff --out build/studies/wscale2/signoff --at wscale=2` | 1 | 91.5 | 2026-12-20 20:15 UTC |

## Rows, baseline

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 136 | bits | tt | 136 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 217.06 | mV | ff | 217.06 | 265.78 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.1712 | pJ/bit | ff | 0.1151 | 0.1712 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.65 | % | tt | 0.33 | 0.65 | met on the schematic |
| Model against transistors, distance of the sampling instant from the transistor eye centre (model and schematic) | at most 0.1 | 0.028 | UI | tt | 0.0112 | 0.028 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 4.9988 | mV | tt | 4.2442 | 4.9988 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | tt | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 46.166 | ps | ss | 24.025 | 46.166 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 7.6143 | ps | ff | 6.7386 | 7.6143 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.123 | ps | ff | 1.123 | 1.9057 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 7.6836 | ps | ff | 6.5044 | 7.6836 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.1484 | ps | ff | 1.1484 | 1.6115 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt | 1 | 1 | met on the schematic |
| Largest clk_d period error on one- and two-code steps across quadrants and the wrap (schematic) | at most 8 | 6.332 | ps | ff | 4.3631 | 6.332 | met on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 864 | UI | ss | 640 | 864 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | tt | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 |  | UI |  |  |  | not measured |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.35 | UIpp | ss | 0.35 | 0.6 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.3387 | UI | ss | 0.3387 | 0.6039 | met on the schematic (stretch) |

## Rows, wscale2

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | tt wscale=2.0 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | tt wscale=2.0 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 136 | bits | ff wscale=2.0 | 136 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 218.07 | mV | ff wscale=2.0 | 218.07 | 262.56 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.1772 | pJ/bit | ff wscale=2.0 | 0.1196 | 0.1772 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.69 | % | tt wscale=2.0 | 0.32 | 0.69 | met on the schematic |
| Model against transistors, distance of the sampling instant from the transistor eye centre (model and schematic) | at most 0.1 | 0.1475 | UI | ss wscale=2.0 | 0.0077 | 0.1475 | missed on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | tt wscale=2.0 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 3.8474 | mV | ss wscale=2.0 | 2.7377 | 3.8474 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | tt wscale=2.0 | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 51.96 | ps | ss wscale=2.0 | 26.112 | 51.96 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 7.62 | ps | ff wscale=2.0 | 6.4616 | 7.62 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.212 | ps | ff wscale=2.0 | 1.212 | 1.6116 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt wscale=2.0 | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 7.7676 | ps | ff wscale=2.0 | 6.3052 | 7.7676 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.2161 | ps | ff wscale=2.0 | 1.2161 | 1.7961 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt wscale=2.0 | 1 | 1 | met on the schematic |
| Largest clk_d period error on one- and two-code steps across quadrants and the wrap (schematic) | at most 8 | 7.205 | ps | ss wscale=2.0 | 3.6075 | 7.205 | met on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 1024 | UI | ss wscale=2.0 | 656 | 1024 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | tt wscale=2.0 | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 |  | UI |  |  |  | not measured |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.3 | UIpp | ss wscale=2.0 | 0.3 | 0.55 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.2153 | UI | ss wscale=2.0 | 0.2153 | 0.5993 | met on the schematic (stretch) |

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
| blocks.pi_data_step_max_ps | 6.739 | 6.839 | 7.614 | 6.462 | 7.352 | 7.62 |
| blocks.pi_data_step_min_ps | 1.555 | 1.906 | 1.123 | 1.612 | 1.391 | 1.212 |
| blocks.pi_data_turns | 1 | 1 | 1 | 1 | 1 | 1 |
| blocks.pi_data_inl_ps | 5.508 | 4.872 | 6.988 | 5.427 | 5.425 | 6.59 |
| blocks.pi_data_code0_ps | 111.9 | 141.1 | 83.7 | 122.2 | 152.2 | 90.82 |
| blocks.pi_data_power_uw | 288 | 243.1 | 329.9 | 297.6 | 250 | 340.6 |
| blocks.pi_data_clkb_skew_ps | 3.83 | 24.7 | 0.85 | 4.368 | 33.58 | 0.9778 |
| blocks.pi_edge_step_max_ps | 6.505 | 6.504 | 7.684 | 6.305 | 7.089 | 7.768 |
| blocks.pi_edge_step_min_ps | 1.486 | 1.612 | 1.148 | 1.577 | 1.796 | 1.216 |
| blocks.pi_edge_turns | 1 | 1 | 1 | 1 | 1 | 1 |
| blocks.pi_edge_inl_ps | 5.346 | 4.292 | 7.05 | 5.124 | 4.398 | 6.539 |
| blocks.pi_edge_code0_ps | 111.7 | 142.3 | 83.34 | 122.1 | 154.4 | 90.48 |
| blocks.pi_edge_power_uw | 287.7 | 243.7 | 329.2 | 297.3 | 251 | 339.9 |
| blocks.pi_edge_clkb_skew_ps | 3.055 | 21.11 | 0.6271 | 3.744 | 27.62 | 0.593 |
| blocks.pi_step_period_error_ps | 4.363 | 6.187 | 6.332 | 5.583 | 7.205 | 3.607 |
| blocks.pi_step_changes | 64 | 64 | 64 | 64 | 64 | 64 |
| blocks.pi_clk_period_error_ps | -3.375 | 4.723 | 5.573 | 4.378 | 7.197 | 3.455 |
| blocks.pi_clkb_period_error_ps | 4.363 | 6.187 | -6.332 | 5.583 | 7.205 | -3.607 |
| blocks.model_ctle_gain | 0.8419 | 0.7557 | 0.8927 | 0.8419 | 0.7557 | 0.8927 |
| blocks.model_ctle_zero0_ghz | 0.8909 | 0.6115 | 1.396 | 0.8905 | 0.6112 | 1.395 |
| blocks.model_ctle_pole0_ghz | 2.122 | 1.315 | 3.572 | 2.12 | 1.315 | 3.57 |
| blocks.model_ctle_pole1_ghz | 96.74 | 82.99 | 119.5 | 85.96 | 71.93 | 108.7 |
| blocks.model_ctle_pole2_ghz | 625.8 | 471.6 | 767.6 | 631.9 | 479.7 | 772.3 |
| blocks.model_ctle_fit_max_error | 0.009234 | 0.01678 | 0.005603 | 0.009621 | 0.01752 | 0.005832 |
| blocks.model_lock_ui | 640 | 864 | 656 | 672 | 1024 | 656 |
| blocks.model_lock_trials | 2000 | 2000 | 2000 | 2000 | 2000 | 2000 |
| blocks.model_lock_timeouts | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_cal_timeouts | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_largest_code_step | 2 | 2 | 2 | 2 | 2 | 2 |
| blocks.model_dither_ui | 0.1238 | 0.147 | 0.1268 | 0.1241 | 0.1777 | 0.1391 |
| blocks.model_pi_inl_ui | 0.0475 | 0.0432 | 0.0571 | 0.0493 | 0.0448 | 0.053 |
| blocks.model_clock_spacing_ui | 0.0306 | 0.1976 | 0.0068 | 0.0349 | 0.2686 | 0.0078 |
| blocks.model_eye_width_ui | 0.9465 | 0.9167 | 0.9621 | 0.9459 | 0.9156 | 0.9621 |
| blocks.model_eye_height_mv | 265.8 | 268.4 | 224.8 | 265.8 | 266.8 | 224.8 |
| blocks.model_stat_eye_width_ui | 0.8745 | 0.8419 | 0.8952 | 0.8798 | 0.8515 | 0.8946 |
| blocks.model_timing_margin_ui | 0.5721 | 0.3387 | 0.6039 | 0.5774 | 0.2153 | 0.5993 |
| blocks.model_voltage_margin_mv | 112.8 | 104.1 | 94.63 | 116.3 | 74.05 | 94.58 |
| blocks.model_ber_estimate | 1e-30 | 1e-30 | 1e-30 | 1e-30 | 1e-30 | 1e-30 |
| blocks.model_sj_tolerance_uipp | 0.55 | 0.35 | 0.6 | 0.55 | 0.3 | 0.55 |
| blocks.cpu_minutes | 12.41 | 12.35 | 12.93 | 12.38 | 12.29 | 12.76 |

## Figures, lane bench

| Figure | baseline tt | baseline ss | baseline ff | wscale2 tt_wscale_2.0 | wscale2 ss_wscale_2.0 | wscale2 ff_wscale_2.0 |
|---|---|---|---|---|---|---|
| lane.errors | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.bits | 136 | 144 | 136 | 144 | 144 | 136 |
| lane.eye_height_mv | 255.6 | 265.8 | 217.1 | 257.2 | 262.6 | 218.1 |
| lane.eye_width_ui | 0.9376 | 0.9137 | 0.9487 | 0.9378 | 0.9133 | 0.9487 |
| lane.energy_pj_per_bit | 0.1386 | 0.1151 | 0.1712 | 0.1403 | 0.1196 | 0.1772 |
| lane.clock_input_pj_per_bit | 0.000901 | 0.000789 | 0.001023 | 0.000968 | 0.000889 | 0.001079 |
| lane.edge_word_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.edge_bits_checked | 67 | 72 | 67 | 72 | 72 | 67 |
| lane.model_eye_width_ui | 0.9315 | 0.9078 | 0.9518 | 0.9313 | 0.9076 | 0.9517 |
| lane.model_eye_width_error_pct | 0.65 | 0.65 | 0.33 | 0.69 | 0.63 | 0.32 |
| lane.model_sampling_offset_ui | 0.028 | 0.0207 | 0.0112 | 0.0077 | 0.1475 | 0.0128 |
| lane.pi_data_code | 52 | 12 | 58 | 50 | 6 | 56 |
| lane.pi_edge_code | 4 | 28 | 10 | 2 | 22 | 8 |
| lane.trim_d0 | -2 | -2 | -2 | -2 | -3 | -3 |
| lane.trim_d1 | -1 | -1 | -1 | -1 | -1 | -1 |
| lane.trim_e0 | 2 | 2 | 2 | 2 | 3 | 2 |
| lane.trim_e1 | -1 | -1 | -1 | -2 | -2 | -2 |
| lane.simulated_bits | 220 | 220 | 220 | 220 | 220 | 220 |
| lane.cpu_minutes | 18.77 | 17.38 | 19.76 | 17.89 | 16.95 | 19.28 |
| lane.cpu_seconds_per_bit | 5.118 | 4.74 | 5.39 | 4.88 | 4.623 | 5.258 |
