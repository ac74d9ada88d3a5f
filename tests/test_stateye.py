"""Statistical eye tests"""

import dataclasses

import numpy as np
import pytest
from scipy.special import ndtr

from rowlock import measure, model, stateye, tx
from rowlock.stateye import EyeError, StatEye

STEP = stateye.PHASE_STEP_UI


def no_aperture():
    """Nominal parameters with no aperture, so the eye can be set against the waveform itself"""
    return dataclasses.replace(model.LaneParameters.nominal(), aperture_s=0.0)


def single_row(cursor, isi=(), sigma=10e-3):
    return StatEye([0.0], [cursor], [list(isi) or [0.0]], sigma)


def test_q_factor_at_1e_12():
    assert stateye.q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)
    for ber in (0.0, 0.6, float("nan")):
        with pytest.raises(EyeError):
            stateye.q_factor(ber)


def test_error_rate_of_a_clean_cursor_in_noise():
    print("20 mV cursor in 10 mV rms noise, with and without a 10 mV offset")
    eye = single_row(20e-3)
    assert eye.error_rate(0.0)[0] == pytest.approx(ndtr(-2.0), rel=1e-3)
    expected = 0.5 * (ndtr(-3.0) + ndtr(-1.0))
    assert eye.error_rate(10e-3)[0] == pytest.approx(expected, rel=1e-3)
    assert eye.error_rate(-10e-3)[0] == pytest.approx(expected, rel=1e-3)


def test_isi_bit_splits_the_cursor_in_two():
    print("100 mV cursor with one 30 mV ISI tap")
    eye = single_row(100e-3, [30e-3, 0.0], sigma=10e-3)
    expected = 0.5 * (ndtr(-7.0) + ndtr(-13.0))
    assert eye.error_rate(0.0)[0] == pytest.approx(expected, rel=1e-3)
    weights = eye.pdf[0][eye.pdf[0] > 0]
    assert weights == pytest.approx([0.5, 0.5])
    assert eye.voltages[eye.pdf[0] > 0] == pytest.approx([70e-3, 130e-3], abs=1e-6)
    negative = single_row(100e-3, [-30e-3], sigma=10e-3)
    assert negative.error_rate(0.0)[0] == pytest.approx(expected, rel=1e-3)


def test_worse_slicer_is_taken_in_either_order():
    eye = StatEye([0.0, STEP], [20e-3, 40e-3], [[0.0], [0.0]], 10e-3)
    small, large = eye.error_rate(1e-3), eye.error_rate(8e-3)
    assert np.all(large > small)
    assert eye.worst_error_rate([1e-3, 8e-3]) == pytest.approx(large)
    assert eye.worst_error_rate([8e-3, 1e-3]) == pytest.approx(large)
    with pytest.raises(EyeError):
        eye.worst_error_rate([])


@pytest.mark.parametrize("phases, cursor, isi, sigma", [
    ([0.0], [np.nan], [[0.0]], 1e-3),
    ([0.0, 0.1], [0.1], [[0.0]], 1e-3),
    ([0.0], [0.1], [[0.0]], 0.0),
    ([0.0], [0.1], [[np.inf]], 1e-3),
])
def test_garbled_taps_fail(phases, cursor, isi, sigma):
    with pytest.raises(EyeError):
        StatEye(phases, cursor, isi, sigma)


def v_shaped(width):
    phases = np.arange(-0.6, 0.6 + STEP / 2, STEP)
    rates = 10.0 ** (-24 * (1 - np.abs(phases) / (width / 2)) - 0.3)
    return phases, np.minimum(rates, 0.5)


def test_opening_finds_the_width_at_the_target():
    print("V-shaped bathtub, 1e-12 at +-0.25 UI")
    phases, rates = v_shaped(0.5 / (1 - (12 - 0.3) / 24))
    width, left, right = stateye.opening(phases, rates)
    assert width == pytest.approx(0.5, abs=1e-3)
    assert left == pytest.approx(-0.25, abs=1e-3) and right == pytest.approx(0.25, abs=1e-3)
    assert stateye.opening(phases + 1.0, rates)[1] == pytest.approx(0.75, abs=1e-3)


def test_closed_eye_has_no_width_and_garbled_rates_fail():
    phases = np.linspace(0, 1, 11)
    assert stateye.opening(phases, np.full(11, 1e-3))[0] == 0.0
    with pytest.raises(EyeError):
        stateye.opening(phases, np.full(11, 1e-20))
    with pytest.raises(EyeError):
        stateye.opening(phases, np.append(np.full(10, 1e-20), np.nan))
    with pytest.raises(EyeError):
        stateye.opening(phases, np.full(10, 1e-20))


def test_jitter_distribution_has_its_parts():
    print("RJ, uniform dither and dual-Dirac DJ")
    grid, pdf = stateye.jitter_pdf(0.01)
    assert pdf.sum() == pytest.approx(1.0)
    assert np.sqrt(np.sum(pdf * grid ** 2)) == pytest.approx(0.01, rel=0.05)
    dither = np.linspace(-0.05, 0.05, 2001)
    grid, pdf = stateye.jitter_pdf(0.0, dither)
    assert np.sqrt(np.sum(pdf * grid ** 2)) == pytest.approx(0.05 / np.sqrt(3), rel=0.05)
    grid, pdf = stateye.jitter_pdf(0.0, dj_ui=0.08)
    assert set(np.round(grid[pdf > 0], 6)) == {-0.04, 0.04}
    for arguments in ({"rj_ui": -0.01}, {"rj_ui": np.nan}, {"rj_ui": 0.0, "dither_ui": []},
                      {"rj_ui": 0.0, "dj_ui": -0.1}):
        with pytest.raises(EyeError):
            stateye.jitter_pdf(**arguments)


def test_jitter_moves_a_bathtub_wall_by_its_spread():
    print("a two-point timing spread of +-0.04 UI narrows the eye by 0.08 UI")
    phases, rates = v_shaped(0.6)
    width, _, _ = stateye.opening(phases, rates)
    spread = stateye.jitter_pdf(0.0, dj_ui=0.08)
    narrowed, _, _ = stateye.opening(phases, stateye.with_jitter(rates, spread))
    assert width - narrowed == pytest.approx(0.08, abs=2 * STEP)


def test_voltage_margin_takes_the_noise_and_the_worse_offset():
    print("100 mV cursor in 1 mV rms noise, offsets +2 and -5 mV")
    eye = single_row(100e-3, sigma=1e-3)
    margin, edge = stateye.voltage_margin(eye, 0.0, [2e-3, -5e-3])
    assert edge == pytest.approx(100e-3 - 7.034e-3, abs=0.1e-3)
    assert margin == pytest.approx(edge - 5e-3)
    assert stateye.voltage_margin(eye, 0.0, [-5e-3, 2e-3])[0] == pytest.approx(margin)
    with pytest.raises(EyeError):
        stateye.voltage_margin(eye, 0.0, [])
    with pytest.raises(EyeError):
        stateye.voltage_margin(eye, 0.5, [0.0])


def test_deterministic_eye_matches_the_eye_of_a_long_prbs_run():
    print("folded PRBS7 steady state against measure.eye of 1,270 bits")
    parameters = no_aperture()
    eye, peak = stateye.deterministic_eye(parameters)
    bits = tx.prbs7(1270)
    link = parameters.link()
    axis, diff = link.slicer_input(bits, 0.0, 1270 * model.UI)
    delay = model.align_delay(axis, diff, bits, 0.0)
    reference = measure.eye(axis, diff, model.UI, bits=bits, delay=delay, t_start=600 * model.UI)
    print(f"width {eye.width:.3f} UI, height {eye.height * 1e3:.1f} mV")
    assert 0.85 < eye.width < 1.0
    assert 0.2 < eye.height < 0.3
    assert reference.width == pytest.approx(eye.width, abs=0.03)
    assert 1.2 < peak < 2.2


def test_statistical_eye_of_the_nominal_link_is_narrower_than_the_deterministic():
    parameters = model.LaneParameters.nominal()
    eye = StatEye.from_parameters(parameters)
    width, _, _ = stateye.opening(eye.phases, eye.worst_error_rate([0.0]))
    deterministic, _ = stateye.deterministic_eye(parameters)
    print(f"statistical {width:.3f} UI, deterministic {deterministic.width:.3f} UI")
    assert 0.6 < width < deterministic.width
    assert eye.sigma == pytest.approx(np.hypot(parameters.noise_rms(), eye.tail_rms))


def test_jitter_rows_keep_their_offset_and_sign():
    print("two rows held at +0.04 and -0.12 UI, no RJ")
    grid, pdfs = stateye.jitter_pdfs(0.0, [np.full(10, 0.04), np.full(10, -0.12)])
    assert pdfs.shape == (2, grid.size)
    assert pdfs.sum(axis=1) == pytest.approx([1.0, 1.0])
    assert grid[np.argmax(pdfs, axis=1)] == pytest.approx([0.04, -0.12])
    grid, pdfs = stateye.jitter_pdfs(0.01, [np.full(10, 0.04)])
    assert np.sum(pdfs[0] * grid) == pytest.approx(0.04, abs=1e-3)
    for rows in ([[]], [[0.0, np.nan]]):
        with pytest.raises(EyeError):
            stateye.jitter_pdfs(0.0, rows)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_a_slicer_held_off_centre_loses_twice_its_offset(offset):
    print(f"V-shaped bathtub 0.5 UI wide, slicer held {offset:+.2f} UI from its centre")
    phases, rates = v_shaped(0.5 / (1 - (12 - 0.3) / 24))
    grid, pdfs = stateye.jitter_pdfs(0.0, [np.full(10, offset)])
    moved = stateye.with_jitters(rates, grid, pdfs)[:, 0]
    assert stateye.centred_margin(phases, moved, 0.0) == pytest.approx(0.5 - 2 * abs(offset), abs=2 * STEP)
    assert stateye.centred_margin(phases, rates, 0.3) < 0


def test_voltage_edges_of_rows_match_the_single_margin():
    print("100 mV cursor at phase 0 in 1 mV rms noise, rows of timing spread")
    phases = np.arange(-0.2, 0.2 + 1e-9, stateye.PHASE_STEP_UI)
    eye = StatEye(phases, 100e-3 * (1 - 2 * np.abs(phases)), np.zeros((phases.size, 1)), 1e-3)
    grid, pdfs = stateye.jitter_pdfs(0.0, [np.zeros(4), np.full(4, 0.1), np.full(4, -0.1)])
    edges = stateye.voltage_edges(eye, 0.0, grid, pdfs)
    assert edges == pytest.approx([93e-3, 73e-3, 73e-3], abs=0.2e-3)
    assert stateye.voltage_margin(eye, 0.0, [0.0], (grid, pdfs[1]))[1] == pytest.approx(edges[1])
    with pytest.raises(EyeError):
        stateye.voltage_edges(eye, 0.0, *stateye.jitter_pdfs(0.0, [np.full(4, 0.3)]))
