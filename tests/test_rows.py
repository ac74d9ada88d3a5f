"""Model row tests"""

import dataclasses

import numpy as np
import pytest

from rowlock import loop, model, rows, stateye

EXPECTED_ROWS = {
    "model_lock_ui", "model_lock_trials", "model_lock_timeouts", "model_cal_timeouts", "model_largest_code_step",
    "model_dither_ui", "model_pi_inl_ui", "model_clock_spacing_ui", "model_eye_width_ui", "model_eye_height_mv", "model_stat_eye_width_ui",
    "model_timing_margin_ui", "model_voltage_margin_mv", "model_ber_estimate", "model_sj_tolerance_uipp",
    "model_idle_recover_ui", "model_idle_frequency_error_ppm",
}


@pytest.fixture(scope="module")
def nominal_rows():
    lines = []
    figures = rows.model_rows(model.LaneParameters.nominal(), seed=1, log=lines.append)
    print("\n".join(lines))
    return figures, lines


def test_worst_lock_is_the_longest_in_either_order():
    assert rows.worst_lock([32, 40, 35]) == 640
    assert rows.worst_lock([40, 32, 35][::-1]) == 640
    assert rows.worst_lock([loop.LOCK_TIMEOUT, 32]) == 65536
    with pytest.raises(ValueError):
        rows.worst_lock([])


def test_worst_side_takes_the_larger_extent_in_either_order():
    assert rows.worst_side([-0.1, 0.05]) == pytest.approx(0.1)
    assert rows.worst_side([0.05, -0.1]) == pytest.approx(0.1)
    assert rows.worst_side([0.12, -0.1]) == pytest.approx(0.12)
    for garbled in ([], [np.nan, 0.1]):
        with pytest.raises(ValueError):
            rows.worst_side(garbled)


def test_worst_residuals_keep_their_sign_in_either_order():
    offsets = [10e-3, -3e-3]
    first = rows.worst_residuals(offsets, [[-1, 0], [-2, 1]], 10e-3)
    second = rows.worst_residuals(offsets, [[-2, 1], [-1, 0]], 10e-3)
    assert first == pytest.approx([-10e-3, 7e-3])
    assert second == pytest.approx([-10e-3, 7e-3])


def test_sj_tolerance_stops_at_the_first_failure():
    grid = [0.1, 0.2, 0.3]
    assert rows.sj_tolerance(grid, [True, True, False]) == pytest.approx(0.2)
    assert rows.sj_tolerance(grid, [True, False, True]) == pytest.approx(0.1)
    assert rows.sj_tolerance(grid, [False, True, True]) == 0.0
    assert rows.sj_tolerance(grid, [True, True, True]) == pytest.approx(0.3)
    for amplitudes, passed in (([0.2, 0.1], [True, True]), ([0.1], [True, True]), ([], [])):
        with pytest.raises(ValueError):
            rows.sj_tolerance(amplitudes, passed)


def test_nominal_rows_are_all_there_and_sound(nominal_rows):
    figures, lines = nominal_rows
    assert set(figures) == EXPECTED_ROWS
    assert figures["model_lock_trials"] == 2000
    assert figures["model_lock_ui"] % 16 == 0
    assert 32 * 16 <= figures["model_lock_ui"] < 2000
    assert figures["model_lock_timeouts"] == 0 and figures["model_cal_timeouts"] == 0
    assert figures["model_largest_code_step"] == 2
    assert figures["model_pi_inl_ui"] == pytest.approx(0.0, abs=1e-6)
    assert 0.85 < figures["model_eye_width_ui"] < 1.0
    assert figures["model_timing_margin_ui"] < figures["model_stat_eye_width_ui"] < figures["model_eye_width_ui"]
    assert 0.03 < figures["model_dither_ui"] < 0.15
    assert 60 < figures["model_voltage_margin_mv"] < figures["model_eye_height_mv"] / 2
    assert figures["model_ber_estimate"] <= 1e-12
    assert 0.05 <= figures["model_sj_tolerance_uipp"] <= 1.0
    assert 0 < figures["model_idle_recover_ui"] <= 256 and figures["model_idle_recover_ui"] % 16 == 0
    assert 0 < figures["model_idle_frequency_error_ppm"] < 40


def test_rows_print_their_assumptions(nominal_rows):
    _, lines = nominal_rows
    text = "\n".join(lines)
    assert "lock trials: 2000 at +-100 ppm" in text
    assert "error rate estimate" in text and "(assumed)" in text
    assert "remaining margin" in text and "left per side" in text


def test_plots_name_the_corner_and_come_from_the_cached_run(nominal_rows, tmp_path):
    lines = []
    paths = rows.write_plots(model.LaneParameters.nominal(), tmp_path, log=lines.append)
    assert [path.name for path in paths] == ["stat_eye_nominal.png", "bathtub_nominal.png"]
    assert all(path.stat().st_size > 5000 for path in paths)
    assert not any("lock trials" in line for line in lines)


def test_rows_need_parameters():
    with pytest.raises(model.ModelError):
        rows.model_rows(None)


def test_slicer_beyond_the_trim_counts_every_trial_at_the_time_out():
    print("d0 offset beyond -7.5 LSB: every calibration times out")
    parameters = dataclasses.replace(model.LaneParameters.nominal(), corner="beyond",
                                     offsets_v={"d0": -0.09, "d1": 0.0, "e0": 0.0, "e1": 0.0})
    lines = []
    figures = rows.model_rows(parameters, log=lines.append)
    assert figures["model_cal_timeouts"] == 2000
    assert figures["model_lock_ui"] == loop.LOCK_TIMEOUT * 16
    assert figures["model_sj_tolerance_uipp"] == 0.0
    assert np.isnan(figures["model_timing_margin_ui"]) and np.isnan(figures["model_ber_estimate"])
    assert any("no trial locked" in line for line in lines)


@pytest.fixture(scope="module")
def nominal_eye():
    parameters = model.LaneParameters.nominal()
    eye = stateye.StatEye.from_parameters(parameters)
    rj_ui = parameters.jitter_rms() / model.UI
    rates_rj = stateye.with_jitter(eye.worst_error_rate([0.0, 0.0]), stateye.jitter_pdf(rj_ui))
    width, left, right = stateye.opening(eye.phases, rates_rj)
    return eye, rj_ui, width, (left + right) / 2


@pytest.mark.parametrize("d0_ui, d1_ui", [(-0.048, 0.2), (0.2, -0.048), (0.1, -0.16)])
def test_margins_take_the_worse_data_slicer_at_its_own_instant(nominal_eye, d0_ui, d1_ui):
    print(f"d0 held {d0_ui:+.3f} UI and d1 {d1_ui:+.3f} UI from the eye centre, no residual offset")
    eye, rj_ui, width, centre = nominal_eye
    figures = rows.data_slicer_figures(eye, centre, [np.full(100, d0_ui), np.full(100, d1_ui)], [0.0, 0.0], rj_ui)
    assert [figure.name for figure in figures] == ["d0", "d1"]

    # A slicer held delta from the centre keeps the opening less twice delta
    for figure, delta in zip(figures, (d0_ui, d1_ui)):
        assert figure.mean_offset == pytest.approx(delta)
        assert figure.timing_margin == pytest.approx(width - 2 * abs(delta), abs=2 * stateye.PHASE_STEP_UI)
    farther = int(abs(d1_ui) > abs(d0_ui))
    worst = rows.worst_slicer(figures)
    assert worst["timing_margin"] == figures[farther].timing_margin
    assert worst["voltage"] == figures[farther].voltage < figures[1 - farther].voltage
    assert worst["ber"] == figures[farther].ber >= figures[1 - farther].ber
    assert worst["dither"] == pytest.approx(max(abs(d0_ui), abs(d1_ui)))


def test_a_slicer_outside_the_opening_has_a_negative_margin(nominal_eye):
    eye, rj_ui, width, centre = nominal_eye
    outside = width / 2 + 0.04
    figures = rows.data_slicer_figures(eye, centre, [np.zeros(10), np.full(10, outside)], [0.0, 0.0], rj_ui)
    print(f"d1 {outside:.3f} UI late: margin {figures[1].timing_margin:.3f} UI, error rate {figures[1].ber:.1e}")
    assert figures[1].timing_margin < 0
    assert figures[1].ber > stateye.TARGET_BER
    assert rows.worst_slicer(figures)["timing_margin"] == figures[1].timing_margin


def test_slicer_figures_fail_on_missing_or_garbled_instants(nominal_eye):
    eye, rj_ui, _, centre = nominal_eye
    with pytest.raises(ValueError):
        rows.data_slicer_figures(eye, centre, [np.zeros(10)], [0.0, 0.0], rj_ui)
    with pytest.raises(ValueError):
        rows.data_slicer_figures(eye, centre, [np.zeros(10), np.array([0.0, np.nan])], [0.0, 0.0], rj_ui)
    with pytest.raises(ValueError):
        rows.data_slicer_figures(eye, centre, [np.zeros(10), np.zeros(0)], [0.0, 0.0], rj_ui)
    with pytest.raises(ValueError):
        rows.worst_slicer([])


def test_margins_take_the_worst_trial_not_the_pooled_instants(nominal_eye):
    print("d1 centred in 19 trials and 0.16 UI late in one")
    eye, rj_ui, width, centre = nominal_eye
    late = np.zeros((20, 50))
    late[7] = 0.16
    figures = rows.data_slicer_figures(eye, centre, [np.zeros((20, 50)), late], [0.0, 0.0], rj_ui)
    assert figures[1].trials == 20 and figures[1].count == 1000
    assert figures[1].worst_trial_offset == pytest.approx(0.16)
    assert figures[1].timing_margin == pytest.approx(width - 0.32, abs=2 * stateye.PHASE_STEP_UI)
    assert figures[1].median_margin == pytest.approx(figures[0].timing_margin)
    assert rows.worst_slicer(figures)["timing_margin"] == figures[1].timing_margin


# Idle
def test_held_integral_reads_as_the_frequency_it_follows():
    print("a far end at +100 ppm moves the eye 52.4288 LSB a word later")
    assert rows.held_ppm(-52.4288) == pytest.approx(100.0)
    assert rows.held_ppm(26.2144) == pytest.approx(-50.0)
    assert rows.held_ppm(0) == 0.0


def test_idle_recovery_takes_the_worst_trial_in_either_order():
    print("recovery in words: 1 and 5 in both orders")
    for words in ([1, 5], [5, 1]):
        assert rows.idle_recovery(words, [True, True], [True, True]) == 80.0


def test_idle_recovery_fails_on_a_trial_that_never_idled_or_garbled_input():
    print("a trial that never reached idle, and trials that do not match")
    assert np.isnan(rows.idle_recovery([1, 1], [True, False], [True, False]))
    for words, ended, entered in (([], [], []), ([1, 2], [True], [True, True])):
        with pytest.raises(ValueError):
            rows.idle_recovery(words, ended, entered)


SHORT_IDLE = {"entries": 3, "idle_time": 1e-6, "resume_words": 40}


def held_for(error_ppm):
    """Held integrals of the +100 and -100 ppm trials, each error_ppm off its own offset"""
    return [int(round(-(ppm + error_ppm) * 0.524288)) for ppm in (rows.LOCK_PPM, -rows.LOCK_PPM)] * 3


def test_idle_held_at_the_offset_recovers_at_once():
    print("held integral set to the offset of each trial, +100 and -100 ppm")
    recovery, error, trials = rows.idle_trials(model.LaneParameters.nominal(), seed=3, log=print, held=held_for(0.0),
                                               **SHORT_IDLE)
    assert np.all(trials["entered"]) and np.all(trials["ended"])
    assert set(trials["ppm"]) == {100.0, -100.0}
    assert error < 1.0
    assert recovery <= 16


@pytest.mark.parametrize("error_ppm", [62.5, -62.5])
def test_idle_held_half_a_ui_off_takes_longer(error_ppm):
    print(f"held integral {error_ppm:+g} ppm off at +100 and -100 ppm: the eye moves 0.5 UI in 1 us")
    recovery, error, trials = rows.idle_trials(model.LaneParameters.nominal(), seed=3, log=print,
                                               held=held_for(error_ppm), **SHORT_IDLE)
    assert error == pytest.approx(abs(error_ppm), abs=1.0)
    for sign in (1, -1):
        assert trials["recover_words"][np.sign(trials["ppm"]) == sign].max() >= 2
    assert recovery >= 48


def test_idle_mean_holds_closer_than_the_raw_integral():
    print("the running mean against the raw integral over the same entries")
    parameters = model.LaneParameters.nominal()
    _, mean_error, mean = rows.idle_trials(parameters, seed=5, log=print, entries=24)
    _, raw_error, raw = rows.idle_trials(parameters, seed=5, log=print, entries=24, hold="raw")
    assert np.array_equal(mean["raw"], raw["raw"]) and np.array_equal(raw["held"], raw["raw"])
    assert mean_error < raw_error
    assert mean_error < 40.0


def test_idle_rows_need_parameters_and_a_known_hold():
    with pytest.raises(model.ModelError):
        rows.idle_trials(None)
    with pytest.raises(ValueError):
        rows.idle_trials(model.LaneParameters.nominal(), entries=0)
    with pytest.raises(ValueError):
        rows.idle_trials(model.LaneParameters.nominal(), entries=1, hold="peak")
