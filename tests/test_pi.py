# PI measurement tests

import numpy as np
import pytest

from rowlock import pi

PERIOD = pi.PERIOD
LSB = PERIOD / 64


def ideal_table(offset=80e-12, lsb=LSB):
    return offset + lsb * np.arange(64)


# Step, turn and INL figures

def test_ideal_table_gives_one_turn_and_equal_steps():
    figures = pi.step_figures(ideal_table())
    print("ideal table:", figures)
    assert figures["turns"] == 1
    assert figures["step_max"] == pytest.approx(LSB, abs=1e-15)
    assert figures["step_min"] == pytest.approx(LSB, abs=1e-15)
    assert figures["inl"] == pytest.approx(0.0, abs=1e-15)


def test_double_slope_gives_two_turns():
    table = pi.unwrap_table(np.mod(ideal_table(lsb=2 * LSB), PERIOD))
    figures = pi.step_figures(table)
    assert figures["turns"] == 2
    assert figures["step_max"] == pytest.approx(2 * LSB, abs=1e-15)


def test_reversed_code_order_gives_negative_turn():
    table = pi.unwrap_table(np.mod(ideal_table()[::-1], PERIOD))
    figures = pi.step_figures(table)
    assert figures["turns"] == -1
    assert figures["step_min"] == pytest.approx(-LSB, abs=1e-15)


def test_wrap_step_counts():
    table = ideal_table()
    table[-1] -= 1.5e-12
    figures = pi.step_figures(table)
    assert figures["step_max"] == pytest.approx(LSB + 1.5e-12, abs=1e-15)
    assert figures["step_min"] == pytest.approx(LSB - 1.5e-12, abs=1e-15)


@pytest.mark.parametrize("first, second", [(2e-12, 7e-12), (7e-12, 2e-12)])
def test_worst_steps_found_in_either_order(first, second):
    steps = np.full(64, LSB)
    steps[10] += first
    steps[40] += second
    steps[11] -= first
    steps[41] -= second
    table = 80e-12 + np.concatenate([[0.0], np.cumsum(steps[:-1])])
    figures = pi.step_figures(table)
    assert figures["step_max"] == pytest.approx(LSB + 7e-12, abs=1e-15)
    assert figures["step_min"] == pytest.approx(LSB - 7e-12, abs=1e-15)


def test_inl_of_bowed_table():
    codes = np.arange(64)
    bow = 3e-12 * np.sin(np.pi * codes / 64)
    figures = pi.step_figures(ideal_table() + bow)
    assert figures["inl"] == pytest.approx(1.5e-12, rel=0.01)


def test_missed_wrap_fails():
    with pytest.raises(pi.PiError):
        pi.step_figures(np.mod(ideal_table(offset=200e-12), PERIOD))


@pytest.mark.parametrize("table", [None, [], [1e-12], [1e-12, float("nan")], "abc", [[1e-12, 2e-12]]])
def test_garbled_table_fails(table):
    with pytest.raises(pi.PiError):
        pi.step_figures(table)


# Unwrapping and delays

def test_unwrap_starts_inside_one_period():
    folded = np.mod(ideal_table(offset=300e-12), PERIOD)
    table = pi.unwrap_table(folded)
    assert table[0] == pytest.approx(50e-12, abs=1e-15)
    assert np.all(np.diff(table) > 0)
    assert table[-1] - table[0] == pytest.approx(63 * LSB, abs=1e-15)


def test_delays_in_windows_measure_from_last_reference_edge():
    reference = np.arange(20) * PERIOD
    output = reference[1:] + np.where(np.arange(19) < 10, 30e-12, 240e-12)
    windows = [(0.0, 10 * PERIOD), (12 * PERIOD, 20 * PERIOD)]
    delays = pi.delays_in_windows(reference, output, windows)
    assert delays == pytest.approx([30e-12, 240e-12], abs=1e-15)


def test_delays_average_across_the_fold():
    reference = np.arange(6) * PERIOD
    output = reference[1:] + np.array([249e-12, 1e-12, 249e-12, 1e-12, 249e-12])
    delays = pi.delays_in_windows(reference, output, [(0.0, 6 * PERIOD)])
    assert min(delays[0], PERIOD - delays[0]) < 1e-12


def test_empty_window_fails():
    with pytest.raises(pi.PiError):
        pi.delays_in_windows(np.arange(5) * PERIOD, [0.3e-9], [(0.6e-9, 0.8e-9)])


def test_crossings_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.where(time < 0.5e-9, 0.0, 0.7)
    wave = np.clip((time - 0.4e-9) / 0.2e-9, 0, 1) * 0.7
    assert pi.rising_crossings(time, wave, 0.35) == pytest.approx([0.5e-9], abs=1e-15)
    assert pi.falling_crossings(time, 0.7 - wave, 0.35) == pytest.approx([0.5e-9], abs=1e-15)
    assert pi.transition_times(time, wave, 0.14, 0.56) == pytest.approx([0.12e-9], abs=1e-15)


# Periods

@pytest.mark.parametrize("early, late", [(-3e-12, 5e-12), (5e-12, -3e-12)])
def test_period_error_picks_the_largest_departure_with_its_sign(early, late):
    periods = np.full(12, PERIOD)
    periods[3] += early
    periods[8] += late
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert pi.period_error(edges) == pytest.approx(5e-12, abs=1e-16)
    periods[8] = PERIOD - 6e-12
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert pi.period_error(edges) == pytest.approx(-6e-12, abs=1e-16)


def test_excluded_window_drops_its_periods():
    periods = np.full(10, PERIOD)
    periods[4] = PERIOD + 60e-12
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    kept = pi.periods_outside(edges, [(edges[5] - 1e-12, edges[5] + 1e-12)])
    assert kept.size == 9
    assert np.max(np.abs(kept - PERIOD)) < 1e-16


def test_period_error_rejects_unordered_edges():
    with pytest.raises(pi.PiError):
        pi.period_error([0.0, 2e-10, 1e-10])


# Code schedules

def test_glitch_pairs_cross_every_boundary():
    pairs = pi.glitch_steps()
    assert (15, 16) in pairs and (15, 17) in pairs and (63, 0) in pairs and (63, 1) in pairs
    for low, high in pairs:
        assert low % 16 == 15


def test_glitch_schedule_steps_both_ways():
    schedule, delays, excluded, stop = pi.glitch_schedule([(15, 16), (31, 33)])
    codes = [code for _, code in schedule]
    assert codes[:3] == [15, 16, 15]
    assert 31 in codes and 33 in codes
    assert len(excluded) == 1
    assert max(max(delay) for delay in delays[1:]) == pytest.approx(30e-12)
    assert stop > schedule[-1][0]


def test_code_pwl_follows_the_code():
    points = pi.code_pwl([(0.0, 15), (1e-9, 16)], bit=4)
    assert points == [(0.0, 0), (1e-9, 0), (1e-9 + pi.CODE_EDGE, 1)]
