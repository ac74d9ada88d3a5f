# Doubled wire loads

Written by `python3 -m rowlock.studies table wireload` from the runs below, made at commit 86b235e44079. Figures named model_ come from the model, fitted to the same corner's block runs; every other figure comes from the schematic. Row status is signoff's own table for each run.

| Run | What moves | Command | Exit | Bench CPU-minutes | Started |
|---|---|---|---|---|---|
| baseline | locked corners as they stand | `signoff sim signoff/rowlock.toml blocks lane --corner tt,ss,ff --out build/studies/baseline/signoff` | 1 | 67.1 | 2026-12-22 21:31 UTC |
| wscale2 | every estimated wire load doubled | `signoff sim signoff/rowlock.toml blocks lane --corner tt,ss,ff --out build/studies/wscale2/signoff --at wscale=2` | 1 | 65.1 | 2026-12-22 21:31 UTC |

## Rows, baseline

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 136 | bits | ff | 136 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 217.46 | mV | ff | 217.46 | 264.98 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.2787 | pJ/bit | ff | 0.1745 | 0.2787 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.64 | % | tt | 0.23 | 0.64 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.0184 | UI | ss | 0.0024 | 0.0184 | met on the schematic |
| Slicers whose crossing code in the lane's offset run, read through dword and eword in the logic's slot order, differs from the code at their pins (schematic) | at most 0 | 0 | slicers | tt | 0 | 0 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 5.5662 | mV | tt | 4.8095 | 5.5662 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | tt | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 47.791 | ps | ss | 26.732 | 47.791 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 6.3163 | ps | ff | 5.7345 | 6.3163 | met on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | 1.0388 | ps | ss | 1.0388 | 1.9417 | met on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 6.9782 | ps | ff | 5.7357 | 6.9782 | met on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | 1.0263 | ps | ss | 1.0263 | 1.8208 | met on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt | 1 | 1 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | -3.5225 | ps | ss | -3.5225 | -2.4137 | met on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 5.588 | ps | ss | 1.2394 | 5.588 | missed on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 720 | UI | tt | 640 | 720 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | tt | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | tt | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.55 | UIpp | ff | 0.55 | 0.65 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.5933 | UI | ff | 0.5933 | 0.6101 | met on the schematic (stretch) |
| Bits of dword and eword whose slicer, traced by its trim signature in the lane's offset run, differs from the one the datasheet names (schematic) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |

## Rows, wscale2

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 bit errors at the typical corner (schematic) | at most 0 | 0 | errors | tt wscale=2.0 | 0 | 0 | met on the schematic |
| PRBS7 bit errors at every corner (schematic) | at most 0 | 0 | errors | tt wscale=2.0 | 0 | 0 | met on the schematic |
| PRBS7 bits compared with those sent (schematic) | at least 127 | 144 | bits | tt wscale=2.0 | 144 | 144 | met on the schematic |
| Eye height at the slicer input over a 0.45 UI window (schematic) | at least 60 | 217.94 | mV | ff wscale=2.0 | 217.94 | 262.8 | met on the schematic |
| Lane energy per bit from the supply (schematic) | at most 1.2 | 0.2865 | pJ/bit | ff wscale=2.0 | 0.1832 | 0.2865 | met on the schematic |
| Model against transistors, horizontal eye at the slicer input (model and schematic) | at most 20 | 0.71 | % | tt wscale=2.0 | 0.22 | 0.71 | met on the schematic |
| Model against transistors, distance of each data slicer's sampling instant (d0 and d1, the worse) from the transistor eye centre (model and schematic) | at most 0.1 | 0.043 | UI | ss wscale=2.0 | 0.0053 | 0.043 | met on the schematic |
| Slicers whose crossing code in the lane's offset run, read through dword and eword in the logic's slot order, differs from the code at their pins (schematic) | at most 0 | 0 | slicers | tt wscale=2.0 | 0 | 0 | met on the schematic |
| Edge samples that differ from the data where the data holds (schematic) | at most 0 | 0 | bits | tt wscale=2.0 | 0 | 0 | met on the schematic |
| Slicer residual offset after trim, worst mismatch sample (schematic) | at most 10 | 6.4887 | mV | tt wscale=2.0 | 4.4121 | 6.4887 | met on the schematic |
| Mismatch samples behind the residual offset (schematic) | at least 20 | 20 | samples | tt wscale=2.0 | 20 | 20 | met on the schematic |
| Slicer clock to output for a 20 mV input (schematic) | at most 60 | 57.641 | ps | ss wscale=2.0 | 31.239 | 57.641 | met on the schematic |
| Data PI largest step over 64 codes (schematic) | at most 8 | 8.3122 | ps | ss wscale=2.0 | 5.6674 | 8.3122 | missed on the schematic |
| Data PI smallest step, monotonic (schematic) | at least 0 | -0.081717 | ps | ss wscale=2.0 | -0.081717 | 1.355 | missed on the schematic |
| Data PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt wscale=2.0 | 1 | 1 | met on the schematic |
| Edge PI largest step over 64 codes (schematic) | at most 8 | 18.947 | ps | ss wscale=2.0 | 6.0371 | 18.947 | missed on the schematic |
| Edge PI smallest step, monotonic (schematic) | at least 0 | -9.2186 | ps | ss wscale=2.0 | -9.2186 | 1.2468 | missed on the schematic |
| Edge PI phase turns over 64 codes, 360 degrees (schematic) | at least 1, at most 1 | 1 | turns | tt wscale=2.0 | 1 | 1 | met on the schematic |
| Data clock pair, clk_db rising from half a period after clk_d rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 17.375 | ps | ss wscale=2.0 | -2.2908 | 17.375 | missed on the schematic |
| Edge clock pair, clk_eb rising from half a period after clk_e rising, worst signed over 64 codes with mismatch (schematic) | at least -4, at most 4 | 21.231 | ps | ss wscale=2.0 | 1.5944 | 21.231 | missed on the schematic |
| Lock after offset calibration, worst of random phases at plus and minus 100 ppm (model) | at most 2000 | 720 | UI | tt wscale=2.0 | 656 | 720 | met on the schematic |
| Random start phases behind the lock time (model) | at least 1000 | 2000 | trials | tt wscale=2.0 | 2000 | 2000 | met on the schematic |
| Errors end after a 1 us idle at plus and minus 100 ppm (model) | at most 256 | 16 | UI | tt wscale=2.0 | 16 | 16 | met on the schematic |
| Sinusoidal jitter tolerated at 10 MHz (model) | at least 0.3 | 0.5 | UIpp | ss wscale=2.0 | 0.5 | 0.55 | met on the schematic (stretch) |
| Estimated timing margin at a bit error rate of 1e-12 (model) | at least 0.2 | 0.3219 | UI | ss wscale=2.0 | 0.3219 | 0.6373 | met on the schematic (stretch) |
| Bits of dword and eword whose slicer, traced by its trim signature in the lane's offset run, differs from the one the datasheet names (schematic) | at most 0 | 0 | bits | tt wscale=2.0 | 0 | 0 | met on the schematic |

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
| blocks.slicer_residual_mv | 5.566 | 5.555 | 4.81 | 6.489 | 4.412 | 5.749 |
| blocks.slicer_samples | 20 | 20 | 20 | 20 | 20 | 20 |
| blocks.slicer_offset_sigma_mv | 14.05 | 14.45 | 13.89 | 13.92 | 15.64 | 13.81 |
| blocks.slicer_offset_mean_mv | -1.159 | -1.735 | -1.035 | -1.179 | -1.592 | -0.9858 |
| blocks.slicer_resolve_ps | 35.19 | 47.79 | 26.73 | 42.29 | 57.64 | 31.24 |
| blocks.slicer_power_uw | 30.23 | 30.12 | 32.03 | 38.46 | 38.54 | 39.24 |
| blocks.slicer_input_cap_ff | 0.4539 | 0.3762 | 0.4596 | 0.4573 | 0.3879 | 0.5001 |
| blocks.slicer_trim_lsb_mv | 11.68 | 12.3 | 10.54 | 13.16 | 11.5 | 12.08 |
| blocks.slicer_trim_half_mv | 5.842 | 6.153 | 5.269 | 6.578 | 5.999 | 6.041 |
| blocks.slicer_sampling_delay_ps | 7.257 | 9.391 | 5.533 | 9.434 | 10.75 | 7.217 |
| blocks.slicer_aperture_ps | 14.39 | 18.14 | 11.88 | 17.52 | 24.4 | 14.39 |
| blocks.slicer_noise_mv | 1.308 | 1.738 | 1.11 | 1.179 | 1.553 | 0.9607 |
| blocks.cal_gate_ohms | 886.6 | 1339 | 575.1 | 886.6 | 1339 | 575.1 |
| blocks.ctle_offset_sigma_mv | 10.41 | 9.234 | 11.18 | 10.41 | 9.234 | 11.18 |
| blocks.ctle_offset_samples | 30 | 30 | 30 | 30 | 30 | 30 |
| blocks.offset_sigma_combined_mv | 17.49 | 17.15 | 17.83 | 17.38 | 18.16 | 17.77 |
| blocks.trim_range_sigma | 4.677 | 5.023 | 4.137 | 5.298 | 4.43 | 4.758 |
| blocks.model_cal_timeout_fraction | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_cal_lanes | 1000 | 1000 | 1000 | 1000 | 1000 | 1000 |
| blocks.pi_data_step_max_ps | 5.948 | 5.735 | 6.316 | 5.667 | 8.312 | 6.505 |
| blocks.pi_data_step_min_ps | 1.942 | 1.039 | 1.453 | 1.187 | -0.08172 | 1.355 |
| blocks.pi_data_turns | 1 | 1 | 1 | 1 | 1 | 1 |
| blocks.pi_data_inl_ps | 3.382 | 2.799 | 4.847 | 2.983 | 4.278 | 4.694 |
| blocks.pi_data_code0_ps | 118.9 | 154.2 | 92.48 | 129 | 168.8 | 99.29 |
| blocks.pi_data_power_uw | 578.2 | 468.6 | 723.6 | 594.1 | 481.2 | 740.9 |
| blocks.pi_data_clkb_skew_ps | -0.8223 | -0.7981 | -0.9086 | -0.5038 | -0.8069 | -0.5547 |
| blocks.pi_data_pair_spacing_ps | -2.535 | -3.522 | -2.414 | -2.091 | 17.38 | -2.291 |
| blocks.pi_edge_step_max_ps | 5.979 | 5.736 | 6.978 | 6.037 | 18.95 | 6.272 |
| blocks.pi_edge_step_min_ps | 1.821 | 1.026 | 1.393 | 1.012 | -9.219 | 1.247 |
| blocks.pi_edge_turns | 1 | 1 | 1 | 1 | 1 | 1 |
| blocks.pi_edge_inl_ps | 3.029 | 2.688 | 5.298 | 2.912 | 9.972 | 4.545 |
| blocks.pi_edge_code0_ps | 117.1 | 151.7 | 91.39 | 127.4 | 165.9 | 97.97 |
| blocks.pi_edge_power_uw | 579 | 469.9 | 724.6 | 594.9 | 482.6 | 741.8 |
| blocks.pi_edge_clkb_skew_ps | 2.044 | 5.463 | 1.174 | 2.511 | 6.417 | 1.353 |
| blocks.pi_edge_pair_spacing_ps | 1.737 | 5.588 | 1.239 | 1.928 | 21.23 | 1.594 |
| blocks.model_ctle_gain | 0.8419 | 0.7557 | 0.8927 | 0.8419 | 0.7557 | 0.8927 |
| blocks.model_ctle_zero0_ghz | 0.8911 | 0.6116 | 1.396 | 0.8907 | 0.6113 | 1.396 |
| blocks.model_ctle_pole0_ghz | 2.122 | 1.316 | 3.573 | 2.121 | 1.315 | 3.571 |
| blocks.model_ctle_pole1_ghz | 96.67 | 82.82 | 119.6 | 85.77 | 71.73 | 108.6 |
| blocks.model_ctle_pole2_ghz | 624.1 | 473.8 | 758.5 | 634.7 | 484.6 | 768.3 |
| blocks.model_ctle_fit_max_error | 0.008864 | 0.01657 | 0.005204 | 0.009381 | 0.01761 | 0.005424 |
| blocks.model_calibration_gain | 0.7726 | 0.7701 | 0.7115 | 0.7726 | 0.7701 | 0.7115 |
| blocks.model_far_end_limit_mv | 5.739 | 5.772 | 7.295 | 4.545 | 7.256 | 5.974 |
| blocks.model_lock_ui | 720 | 640 | 688 | 720 | 688 | 656 |
| blocks.model_lock_trials | 2000 | 2000 | 2000 | 2000 | 2000 | 2000 |
| blocks.model_lock_timeouts | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_cal_timeouts | 0 | 0 | 0 | 0 | 0 | 0 |
| blocks.model_largest_code_step | 2 | 2 | 2 | 2 | 2 | 2 |
| blocks.model_dither_ui | 0.1229 | 0.1166 | 0.1317 | 0.1129 | 0.2087 | 0.1157 |
| blocks.model_pi_inl_ui | 0.0307 | 0.0246 | 0.0462 | 0.0287 | 0.1167 | 0.0409 |
| blocks.model_clock_spacing_ui | 0.0066 | 0.0064 | 0.0073 | 0.004 | 0.0065 | 0.0044 |
| blocks.model_eye_width_ui | 0.9457 | 0.9154 | 0.9617 | 0.9441 | 0.9113 | 0.9607 |
| blocks.model_eye_height_mv | 265.8 | 266.3 | 224.8 | 265.8 | 260.8 | 224.8 |
| blocks.model_stat_eye_width_ui | 0.8762 | 0.853 | 0.8933 | 0.8802 | 0.8364 | 0.892 |
| blocks.model_timing_margin_ui | 0.6101 | 0.6056 | 0.5933 | 0.6373 | 0.3219 | 0.6324 |
| blocks.model_voltage_margin_mv | 114.6 | 123.2 | 94.39 | 118 | 116.7 | 94.74 |
| blocks.model_ber_estimate | 1e-30 | 1e-30 | 1e-30 | 1e-30 | 1e-30 | 1e-30 |
| blocks.model_sj_tolerance_uipp | 0.65 | 0.6 | 0.55 | 0.55 | 0.5 | 0.5 |
| blocks.model_idle_recover_ui | 16 | 16 | 16 | 16 | 16 | 16 |
| blocks.model_idle_frequency_error_ppm | 19.89 | 16.08 | 23.71 | 14.17 | 25.61 | 21.8 |
| blocks.cpu_minutes | 5.04 | 5.087 | 5.3 | 5.004 | 5.047 | 5.18 |

## Figures, lane bench

| Figure | baseline tt | baseline ss | baseline ff | wscale2 tt_wscale_2.0 | wscale2 ss_wscale_2.0 | wscale2 ff_wscale_2.0 |
|---|---|---|---|---|---|---|
| lane.errors | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.bits | 144 | 144 | 136 | 144 | 144 | 144 |
| lane.eye_height_mv | 255.2 | 265 | 217.5 | 256.4 | 262.8 | 217.9 |
| lane.eye_width_ui | 0.9375 | 0.9112 | 0.9496 | 0.938 | 0.9114 | 0.9496 |
| lane.energy_pj_per_bit | 0.2136 | 0.1745 | 0.2787 | 0.2153 | 0.1832 | 0.2865 |
| lane.clock_input_pj_per_bit | 0.001774 | 0.001607 | 0.002037 | 0.001944 | 0.001817 | 0.002178 |
| lane.edge_word_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.edge_bits_checked | 72 | 72 | 67 | 72 | 72 | 72 |
| lane.offset_word_slot_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.offset_slot_identity_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| lane.word_capture_setup_ps | 497.9 | 494.5 | 498.6 | 498.3 | 494 | 499.7 |
| lane.word_capture_hold_ps | 486.7 | 479.3 | 491.2 | 482.6 | 471.4 | 488.7 |
| lane.model_eye_width_ui | 0.9315 | 0.9078 | 0.9518 | 0.9314 | 0.9076 | 0.9517 |
| lane.model_eye_width_error_pct | 0.64 | 0.37 | 0.23 | 0.71 | 0.42 | 0.22 |
| lane.model_sampling_offset_ui | 0.0024 | 0.0184 | 0.0172 | 0.0167 | 0.043 | 0.0053 |
| lane.model_offset_d0_ui | 0.0024 | 0.0184 | -0.014 | 0.0167 | 0.043 | -0.0017 |
| lane.model_offset_d1_ui | -0.001 | 0.0105 | -0.0172 | 0.0125 | 0.0332 | -0.0053 |
| lane.model_offset_e0_ui | 0.0039 | 0.0012 | -0.0066 | 0.002 | 0.0054 | 0.0036 |
| lane.model_offset_e1_ui | -0.0127 | -0.0239 | -0.0194 | -0.0152 | -0.0244 | -0.0096 |
| lane.pi_data_code | 52 | 11 | 56 | 49 | 8 | 55 |
| lane.pi_edge_code | 4 | 27 | 8 | 1 | 24 | 7 |
| lane.trim_d0 | -1 | -1 | -2 | -1 | -2 | -1 |
| lane.trim_d1 | -1 | -1 | -1 | -1 | -1 | -1 |
| lane.trim_e0 | 1 | 1 | 1 | 1 | 1 | 1 |
| lane.trim_e1 | -1 | -1 | -1 | -1 | -1 | -1 |
| lane.simulated_bits | 270 | 270 | 270 | 270 | 270 | 270 |
| lane.cpu_minutes | 17.98 | 15.7 | 17.95 | 16.91 | 15.21 | 17.76 |
| lane.cpu_seconds_per_bit | 3.995 | 3.488 | 3.989 | 3.758 | 3.381 | 3.948 |

## Calibration and sampling, baseline

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim LSB (mV) (`blocks.slicer_trim_lsb_mv`) | 11.68 | 12.3 | 10.54 |
| CTLE output offset sigma over 30 copies (mV) (`blocks.ctle_offset_sigma_mv`) | 10.41 | 9.234 | 11.18 |
| Slicer offset sigma over 20 seeds (mV) (`blocks.slicer_offset_sigma_mv`) | 14.05 | 14.45 | 13.89 |
| Combined offset sigma (mV) (`blocks.offset_sigma_combined_mv`) | 17.49 | 17.15 | 17.83 |
| Trim range, +7 LSB over the combined sigma (`blocks.trim_range_sigma`) | 4.677 | 5.023 | 4.137 |
| Share of 1,000 drawn lanes that end in cal_timeout (model) (`blocks.model_cal_timeout_fraction`) | 0 | 0 | 0 |
| Cal gate on resistance (ohm) (`blocks.cal_gate_ohms`) | 886.6 | 1339 | 575.1 |
| d0 sampling offset from the eye centre, late positive (UI, model) (`lane.model_offset_d0_ui`) | +0.0024 | +0.0184 | -0.014 |
| d1 sampling offset from the eye centre, late positive (UI, model) (`lane.model_offset_d1_ui`) | -0.001 | +0.0105 | -0.0172 |
| clk_db spacing from half a period, worst code (ps) (`blocks.pi_data_pair_spacing_ps`) | -2.535 | -3.522 | -2.414 |
| clk_eb spacing from half a period, worst code (ps) (`blocks.pi_edge_pair_spacing_ps`) | 1.737 | 5.588 | 1.239 |

## Calibration and sampling, wscale2

| Figure | tt | ss | ff |
|---|---|---|---|
| Trim LSB (mV) (`blocks.slicer_trim_lsb_mv`) | 13.16 | 11.5 | 12.08 |
| CTLE output offset sigma over 30 copies (mV) (`blocks.ctle_offset_sigma_mv`) | 10.41 | 9.234 | 11.18 |
| Slicer offset sigma over 20 seeds (mV) (`blocks.slicer_offset_sigma_mv`) | 13.92 | 15.64 | 13.81 |
| Combined offset sigma (mV) (`blocks.offset_sigma_combined_mv`) | 17.38 | 18.16 | 17.77 |
| Trim range, +7 LSB over the combined sigma (`blocks.trim_range_sigma`) | 5.298 | 4.43 | 4.758 |
| Share of 1,000 drawn lanes that end in cal_timeout (model) (`blocks.model_cal_timeout_fraction`) | 0 | 0 | 0 |
| Cal gate on resistance (ohm) (`blocks.cal_gate_ohms`) | 886.6 | 1339 | 575.1 |
| d0 sampling offset from the eye centre, late positive (UI, model) (`lane.model_offset_d0_ui`) | +0.0167 | +0.043 | -0.0017 |
| d1 sampling offset from the eye centre, late positive (UI, model) (`lane.model_offset_d1_ui`) | +0.0125 | +0.0332 | -0.0053 |
| clk_db spacing from half a period, worst code (ps) (`blocks.pi_data_pair_spacing_ps`) | -2.091 | 17.38 | -2.291 |
| clk_eb spacing from half a period, worst code (ps) (`blocks.pi_edge_pair_spacing_ps`) | 1.928 | 21.23 | 1.594 |
