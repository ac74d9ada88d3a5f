"""Lane measurement tests"""

import math

import numpy as np
import pytest

from rowlock.measure import (MeasureError, crossings, delivered_energy_per_bit, edge_lag, edge_word_errors,
                             energy_per_bit, eye,
                             pi_steps, period_error, prbs_compare, sample_bus, words_to_bits, worst)

UI = 125e-12
VDD = 0.7


def prbs7(count=127):
    register = 0x7F
    bits = []
    for _ in range(count):
        bit = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def uneven_axis(stop, seed, small=0.2e-12, large=1.5e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(small, large, int(stop / small) + 10)
    axis = np.concatenate([[0.0], np.cumsum(steps)])
    return axis[axis <= stop]


def ramp(x):
    return np.where(x <= -0.5, 0.0, np.where(x >= 0.5, 1.0, 0.5 * (1 + np.sin(np.pi * np.clip(x, -0.5, 0.5)))))


def nrz(axis, bits, amplitude, delay, rise, offsets=(0.0,)):
    wave = np.full(axis.size, amplitude * (2 * bits[0] - 1), dtype=float)
    transition = 0
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            instant = delay + k * UI + offsets[transition % len(offsets)]
            wave += 2 * amplitude * (bits[k] - bits[k - 1]) * ramp((axis - instant) / rise)
            transition += 1
    return wave


def logic(axis, levels, start, slot, rise=30e-12):
    wave = np.full(axis.size, VDD * levels[0], dtype=float)
    for k in range(1, len(levels)):
        wave += VDD * (levels[k] - levels[k - 1]) * ramp((axis - start - k * slot) / rise)
    return wave


# worst

def test_worst_picks_largest_magnitude_in_both_orders():
    print("worst: unequal values in both orders")
    assert worst([1.0, -3.0]) == -3.0
    assert worst([-3.0, 1.0]) == -3.0
    assert worst([2.0, 5.0], key=lambda v: -v) == 2.0
    assert worst([5.0, 2.0], key=lambda v: -v) == 2.0


def test_worst_rejects_empty_and_nan():
    print("worst: empty and NaN input")
    for bad in ([], None, 3.0, ["a", 1.0], [1.0, float("nan")]):
        with pytest.raises(MeasureError):
            worst(bad)


# crossings

def test_crossings_interpolate_rise_and_fall():
    print("crossings: asymmetric triangle on an uneven axis")
    axis = uneven_axis(3e-9, seed=1, small=5e-12, large=40e-12)
    phase = np.mod(axis, 1e-9)
    wave = np.where(phase < 0.2e-9, phase / 0.2e-9, 1 - (phase - 0.2e-9) / 0.8e-9)
    rises = crossings(axis, wave, 0.5, "rise")
    falls = crossings(axis, wave, 0.5, "fall")
    both = crossings(axis, wave, 0.5, "both")
    expected_rises = np.array([0.1e-9, 1.1e-9, 2.1e-9])
    expected_falls = np.array([0.6e-9, 1.6e-9, 2.6e-9])
    assert rises.size == 3 and falls.size == 3
    assert np.allclose(rises, expected_rises, atol=1e-15, rtol=0)
    assert np.allclose(falls, expected_falls, atol=1e-15, rtol=0)
    assert np.allclose(both, np.sort(np.concatenate([expected_rises, expected_falls])), atol=1e-15, rtol=0)


def test_crossings_rejects_garbled_input():
    print("crossings: garbled input")
    axis = np.linspace(0, 1e-9, 11)
    wave = np.linspace(0, 1, 11)
    cases = [
        (None, wave, 0.5, "rise"),
        (axis, None, 0.5, "rise"),
        (axis, wave[:-1], 0.5, "rise"),
        (axis, np.where(axis > 0.5e-9, np.nan, wave), 0.5, "rise"),
        (axis[::-1], wave, 0.5, "rise"),
        (axis, wave, float("nan"), "rise"),
        (axis, wave, 0.5, "up"),
        ([], [], 0.5, "rise"),
    ]
    for case in cases:
        with pytest.raises(MeasureError):
            crossings(*case)


# sample_bus

def bus_bench():
    axis = uneven_axis(10.2e-9, seed=2, small=1e-12, large=20e-12)
    words = [5, 3, 6, 1, 4, 2, 7, 0, 5, 6]
    lines = [logic(axis, [(word >> bit) & 1 for word in words], 0.5e-9, 1e-9) for bit in range(3)]
    clock = logic(axis, [0] + [1, 0] * 5, 0.0, 1e-9, rise=20e-12)
    return axis, words, lines, clock


def test_sample_bus_reads_words_on_the_chosen_edge():
    print("sample_bus: three lines on rising and falling clock edges")
    axis, words, lines, clock = bus_bench()
    assert list(sample_bus(axis, lines, clock, VDD, "rise")) == words[0::2]
    assert list(sample_bus(axis, lines, clock, VDD, "fall")) == words[1::2]
    assert list(sample_bus(axis, lines, clock, VDD, "rise", delay=1e-9)) == words[1::2]
    assert list(sample_bus(axis, lines, clock, VDD, "rise", settle=4e-9)) == words[4::2]


def test_sample_bus_rejects_unknown_level_and_garbled_input():
    print("sample_bus: mid-rail sample and garbled input")
    axis, words, lines, clock = bus_bench()
    middle = [lines[0], np.full(axis.size, 0.5 * VDD), lines[2]]
    with pytest.raises(MeasureError, match="waves\\[1\\]"):
        sample_bus(axis, middle, clock, VDD)
    cases = [
        (axis, [], clock, VDD),
        (axis, None, clock, VDD),
        (axis, [lines[0][:-1]], clock, VDD),
        (axis, lines, np.zeros(axis.size), VDD),
        (axis, lines, clock, float("nan")),
        (axis, lines, clock, -VDD),
        (axis, [np.where(axis > 5e-9, np.nan, lines[0])], clock, VDD),
    ]
    for case in cases:
        with pytest.raises(MeasureError):
            sample_bus(*case)
    with pytest.raises(MeasureError):
        sample_bus(axis, lines, clock, VDD, edge="both")


# words_to_bits and prbs_compare

def test_words_to_bits_takes_bit_zero_first():
    print("words_to_bits: bit 0 is the oldest")
    assert list(words_to_bits([0b00000001, 0b10000010], 8)) == [1, 0, 0, 0, 0, 0, 0, 0,
                                                                0, 1, 0, 0, 0, 0, 0, 1]
    assert list(words_to_bits(np.array([6]), 3)) == [0, 1, 1]


def test_words_to_bits_rejects_garbled_input():
    print("words_to_bits: garbled input")
    for words, width in ([], 8), (None, 8), ([256], 8), ([-1], 8), ([1.5], 8), ([float("nan")], 8), ([1], 0), ([1], 8.0):
        with pytest.raises(MeasureError):
            words_to_bits(words, width)


def test_prbs_compare_counts_flipped_bits_at_the_rotation():
    print("prbs_compare: PRBS7 at rotation 37 with 3 flipped bits")
    pattern = prbs7()
    received = pattern[(37 + np.arange(200)) % 127]
    received[[5, 90, 181]] ^= 1
    assert prbs_compare(received, pattern) == (3, 200, 37)
    assert prbs_compare(pattern[(100 + np.arange(127)) % 127], pattern) == (0, 127, 100)


def test_prbs_compare_reports_an_inverted_stream_as_errors():
    print("prbs_compare: inverted stream")
    pattern = prbs7()
    received = 1 - pattern[(12 + np.arange(140)) % 127]
    assert prbs_compare(received, pattern) == (140, 140, 12)


def test_prbs_compare_rejects_short_random_and_flat_streams():
    print("prbs_compare: short, random, all-zero and garbled streams")
    pattern = prbs7()
    random_bits = np.random.default_rng(3).integers(0, 2, 127)
    cases = [
        (pattern[:126], pattern),
        (random_bits, pattern),
        (np.zeros(127, dtype=int), pattern),
        (np.full(127, 2), pattern),
        (None, pattern),
        (pattern, None),
        (np.where(np.arange(127) == 4, np.nan, pattern), pattern),
        (pattern, np.zeros(127)),
    ]
    for received, reference in cases:
        with pytest.raises(MeasureError):
            prbs_compare(received, reference)


def test_bit_order_swap_is_caught():
    print("words_to_bits and prbs_compare: oldest bit packed in bit 7")
    pattern = prbs7()
    stream = pattern[np.arange(128 * 2) % 127]
    swapped = [sum(int(stream[8 * n + k]) << (7 - k) for k in range(8)) for n in range(32)]
    correct = [sum(int(stream[8 * n + k]) << k for k in range(8)) for n in range(32)]
    assert prbs_compare(words_to_bits(correct, 8), pattern) == (0, 256, 0)
    with pytest.raises(MeasureError, match="no rotation"):
        prbs_compare(words_to_bits(swapped, 8), pattern)


# edge_word_errors

def test_edge_word_errors_counts_one_wrong_edge_where_data_holds():
    print("edge_word_errors: one wrong edge where the data holds")
    data = prbs7()

    # Give every transition edge the next bit, so a shifted convention shows errors
    edges = data.copy()
    edges[:-1] = np.where(data[:-1] == data[1:], data[:-1], data[1:])
    held = np.flatnonzero(data[:-1] == data[1:])
    assert edge_word_errors(data, edges) == (0, held.size)

    # Flip one held edge, one transition edge and the unchecked last edge
    wrong = edges.copy()
    wrong[held[10]] ^= 1
    wrong[np.flatnonzero(data[:-1] != data[1:])[3]] ^= 1
    wrong[-1] ^= 1
    assert edge_word_errors(data, wrong) == (1, held.size)


def test_edge_word_errors_rejects_garbled_input():
    print("edge_word_errors: garbled input")
    data = prbs7()
    cases = [(data, data[:-1]), (None, data), (data, None), ([1], [1]), (data, np.full(127, 3)),
             (np.array([0, 1, 0, 1]), np.array([0, 1, 0, 1]))]
    for case in cases:
        with pytest.raises(MeasureError):
            edge_word_errors(*case)


# eye

def eye_bench(late, early, amplitude=0.15, delay=37e-12):
    bits = prbs7()
    axis = uneven_axis(delay + 128 * UI, seed=4)
    wave = nrz(axis, bits, amplitude, delay, rise=30e-12, offsets=(late, -early, 0.0))
    return axis, wave, bits, delay


@pytest.mark.parametrize("late,early", [(10e-12, 4e-12), (4e-12, 10e-12)])
def test_eye_with_known_bits(late, early):
    print(f"eye: known bits, late edges {late * 1e12:.0f} ps, early edges {early * 1e12:.0f} ps")
    axis, wave, bits, delay = eye_bench(late, early)
    result = eye(axis, wave, UI, bits=bits, delay=delay)
    assert result.height == pytest.approx(0.30, rel=0.02)
    assert result.width == pytest.approx((UI - late - early) / UI, abs=0.005)
    assert result.centre == pytest.approx(math.fmod(delay + UI / 2 + (late - early) / 2, UI), abs=0.5e-12)
    assert result.traces.shape == (127, result.phase.size)
    assert np.array_equal(result.levels, bits)


@pytest.mark.parametrize("late,early", [(10e-12, 4e-12), (4e-12, 10e-12)])
def test_eye_by_sign_matches_known_bits(late, early):
    print(f"eye: sign at the centre, late edges {late * 1e12:.0f} ps, early edges {early * 1e12:.0f} ps")
    axis, wave, bits, delay = eye_bench(late, early)
    result = eye(axis, wave, UI, t_start=10e-12)
    assert result.height == pytest.approx(0.30, rel=0.02)
    assert result.width == pytest.approx((UI - late - early) / UI, abs=0.005)
    assert result.centre == pytest.approx(math.fmod(delay + UI / 2 + (late - early) / 2, UI), abs=0.5e-12)


def test_eye_catches_inverted_wave_and_wide_window():
    print("eye: inverted wave against known bits, window wider than the opening")
    axis, wave, bits, delay = eye_bench(10e-12, 4e-12)
    inverted = eye(axis, -wave, UI, bits=bits, delay=delay)
    assert inverted.height < -0.25
    assert inverted.width == 0.0
    assert eye(axis, wave, UI, bits=bits, delay=delay, window_ui=0.95).height < 0
    half = eye(axis, wave / 2, UI, bits=bits, delay=delay)
    assert half.height == pytest.approx(0.15, rel=0.02)


def test_eye_rejects_garbled_input():
    print("eye: garbled input")
    axis, wave, bits, delay = eye_bench(10e-12, 4e-12)
    with pytest.raises(MeasureError, match="end of the fold"):
        eye(axis, wave, UI, bits=bits, delay=delay + UI / 2)
    cases = [
        dict(time=axis, diff=wave[:-1], ui=UI),
        dict(time=axis, diff=np.where(axis > 1e-9, np.nan, wave), ui=UI),
        dict(time=None, diff=wave, ui=UI),
        dict(time=axis, diff=wave, ui=0.0),
        dict(time=axis, diff=wave, ui=UI, bits=bits),
        dict(time=axis, diff=wave, ui=UI, delay=delay),
        dict(time=axis, diff=wave, ui=UI, bits=np.ones(127), delay=delay),
        dict(time=axis, diff=wave, ui=UI, bits=bits * 2, delay=delay),
        dict(time=axis, diff=wave, ui=UI, window_ui=1.2),
        dict(time=axis, diff=wave, ui=UI, t_start=1.0),
        dict(time=axis, diff=np.full(axis.size, 0.1), ui=UI),
    ]
    for case in cases:
        with pytest.raises(MeasureError):
            eye(**case)


# energy_per_bit

def test_energy_per_bit_from_a_known_current():
    print("energy_per_bit: 3.2 mW at 8 Gb/s is 0.4 pJ/bit")
    axis = uneven_axis(2e-9, seed=5, small=0.5e-12, large=10e-12)
    current = np.full(axis.size, -3.2e-3 / VDD)
    assert energy_per_bit(axis, current, VDD, 8e9, 0.2e-9, 1.9e-9) == pytest.approx(0.4e-12, rel=1e-9, abs=0)
    with pytest.raises(MeasureError, match="not negative"):
        energy_per_bit(axis, -current, VDD, 8e9, 0.2e-9, 1.9e-9)


def test_energy_per_bit_integrates_on_an_uneven_axis():
    print("energy_per_bit: dense points on a high current, sparse on a low one")
    dense = np.linspace(0, 1e-9, 1001)
    sparse = np.linspace(1e-9, 2e-9, 11)[1:]
    axis = np.concatenate([dense, sparse])
    current = np.where(axis < 1e-9, -9e-3, -1e-3)
    current[1000] = -9e-3
    mean = (9e-3 * 1e-9 + 1e-3 * 1e-9 + (9e-3 - 1e-3) / 2 * 0.1e-9) / 2e-9
    assert energy_per_bit(axis, current, VDD, 8e9, 0.0, 2e-9) == pytest.approx(VDD * mean / 8e9, rel=1e-9, abs=0)

    # Cut the window between samples
    ramp_axis = np.linspace(0, 1e-9, 7)
    ramp_current = -(1e-3 + 4e-3 * ramp_axis / 1e-9)
    expected = VDD * (1e-3 + 4e-3 * 0.55) / 8e9
    assert energy_per_bit(ramp_axis, ramp_current, VDD, 8e9, 0.3e-9, 0.8e-9) == pytest.approx(expected, rel=1e-9, abs=0)


def test_energy_per_bit_rejects_garbled_input():
    print("energy_per_bit: garbled input")
    axis = np.linspace(0, 1e-9, 11)
    current = np.full(11, -1e-3)
    cases = [
        (axis, current[:-1], VDD, 8e9, 0.0, 1e-9),
        (axis, np.where(axis > 0.5e-9, np.nan, current), VDD, 8e9, 0.0, 1e-9),
        (axis, current, VDD, 8e9, 0.5e-9, 0.2e-9),
        (axis, current, VDD, 8e9, 0.0, 2e-9),
        (axis, current, VDD, 0.0, 0.0, 1e-9),
        (axis, current, None, 8e9, 0.0, 1e-9),
        (axis, np.zeros(11), VDD, 8e9, 0.0, 1e-9),
        (None, current, VDD, 8e9, 0.0, 1e-9),
    ]
    for case in cases:
        with pytest.raises(MeasureError):
            energy_per_bit(*case)


# pi_steps

def pi_delays(steps, offset=200e-12, period=250e-12):
    return np.mod(offset + np.concatenate([[0.0], np.cumsum(steps[:-1])]), period)


def test_pi_steps_with_a_bump_on_two_codes():
    print("pi_steps: 64 codes wrapping at 250 ps with a 2 ps bump on codes 31 and 32")
    period = 250e-12
    lsb = period / 64
    steps = np.full(64, lsb)
    steps[30] += 2e-12
    steps[32] -= 2e-12
    result = pi_steps(pi_delays(steps), period)
    assert result.step_max == pytest.approx(lsb + 2e-12, abs=1e-16)
    assert result.step_min == pytest.approx(lsb - 2e-12, abs=1e-16)
    assert result.turns == 1
    assert result.inl == pytest.approx(31 / 32 * 2e-12, abs=1e-16)

    # Reverse the code order
    backward = pi_steps(pi_delays(steps)[::-1], period)
    assert backward.turns == -1
    assert backward.step_max == pytest.approx(-(lsb - 2e-12), abs=1e-16)
    assert backward.step_min == pytest.approx(-(lsb + 2e-12), abs=1e-16)


def test_pi_steps_picks_worst_in_both_orders():
    print("pi_steps: large step early and late, bump up and down")
    period = 250e-12
    lsb = period / 64
    for large, small in ((5, 50), (50, 5)):
        steps = np.full(64, lsb)
        steps[large] += 3e-12
        steps[small] -= 3e-12
        result = pi_steps(pi_delays(steps, offset=10e-12), period)
        assert result.step_max == pytest.approx(lsb + 3e-12, abs=1e-16)
        assert result.step_min == pytest.approx(lsb - 3e-12, abs=1e-16)
    for sign in (1, -1):
        steps = np.full(64, lsb)
        steps[30] += sign * 2e-12
        steps[32] -= sign * 2e-12
        assert pi_steps(pi_delays(steps), period).inl == pytest.approx(31 / 32 * 2e-12, abs=1e-16)


def test_pi_steps_finds_half_a_turn():
    print("pi_steps: 64 codes over 180 degrees")
    period = 250e-12
    result = pi_steps(pi_delays(np.full(64, period / 128)), period)
    assert result.turns == 0
    assert result.step_min < 0


def test_pi_steps_rejects_garbled_input():
    print("pi_steps: garbled input")
    period = 250e-12
    delays = pi_delays(np.full(64, period / 64))
    for case in ([1e-12], [], None, np.where(np.arange(64) == 7, np.nan, delays)):
        with pytest.raises(MeasureError):
            pi_steps(case, period)
    with pytest.raises(MeasureError):
        pi_steps(delays, 0.0)


# period_error

def test_period_error_picks_worst_in_both_orders():
    print("period_error: +3 ps and -5 ps in both orders")
    for periods in ([253e-12, 245e-12, 250e-12], [250e-12, 245e-12, 253e-12]):
        edges = np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])
        assert period_error(edges, 250e-12) == pytest.approx(5e-12, abs=1e-17)
    edges = 1e-9 + np.cumsum([0, 250e-12, 258e-12, 249e-12])
    assert period_error(edges, 250e-12) == pytest.approx(8e-12, abs=1e-17)


def test_period_error_rejects_garbled_input():
    print("period_error: garbled input")
    for edges, nominal in (([1e-9], 250e-12), (None, 250e-12), ([1e-9, 0.5e-9], 250e-12),
                           ([1e-9, float("nan")], 250e-12), ([1e-9, 1.25e-9], 0.0)):
        with pytest.raises(MeasureError):
            period_error(edges, nominal)


# delivered_energy_per_bit

def test_delivered_energy_of_a_square_clock_into_a_resistor():
    print("delivered_energy_per_bit: 0.7 V square wave into 1 kohm, 50% duty, is 0.245 mW")
    axis = np.linspace(0, 2e-9, 4001)
    pin = np.where(np.mod(axis, 250e-12) < 125e-12, VDD, 0.0)
    current = -pin / 1e3
    expected = VDD ** 2 / 1e3 / 2 / 8e9
    energy = delivered_energy_per_bit(axis, [pin], [current], 8e9, 0.0, 2e-9)
    assert energy == pytest.approx(expected, rel=2e-3, abs=0)

    # Four pins deliver four times the energy, and a second source of twice the current doubles its share
    four = delivered_energy_per_bit(axis, [pin] * 4, [current] * 4, 8e9, 0.0, 2e-9)
    assert four == pytest.approx(4 * expected, rel=2e-3, abs=0)
    uneven = delivered_energy_per_bit(axis, [pin, pin], [current, 2 * current], 8e9, 0.0, 2e-9)
    assert uneven == pytest.approx(3 * expected, rel=2e-3, abs=0)


def test_delivered_energy_rejects_a_sign_swap_and_bad_input():
    print("delivered_energy_per_bit: a source that takes power, and garbled inputs")
    axis = np.linspace(0, 1e-9, 101)
    pin = np.full(axis.size, VDD)
    with pytest.raises(MeasureError, match="positive power"):
        delivered_energy_per_bit(axis, [pin], [pin / 1e3], 8e9, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        delivered_energy_per_bit(axis, [pin], [], 8e9, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        delivered_energy_per_bit(axis, [pin], [-pin[:50] / 1e3], 8e9, 0.0, 1e-9)
    with pytest.raises(MeasureError):
        delivered_energy_per_bit(axis, [pin * np.nan], [-pin / 1e3], 8e9, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="window"):
        delivered_energy_per_bit(axis, [pin], [-pin / 1e3], 8e9, 0.0, 2e-9)


# edge_lag

def square(axis, period, delay, rise=10e-12):
    phase = np.mod(axis - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return VDD * (up - down)


@pytest.mark.parametrize("lag", [12e-12, 106e-12, 240e-12])
def test_edge_lag_of_a_delayed_clock(lag):
    print(f"edge_lag: a 4 GHz clock {lag * 1e12:.0f} ps behind its reference")
    axis = np.arange(0, 5e-9, 0.5e-12)
    reference = square(axis, 250e-12, 100e-12)
    clock = square(axis, 250e-12, 100e-12 + lag)
    assert edge_lag(axis, reference, clock, VDD / 2, 250e-12, 1e-9) == pytest.approx(lag, abs=0.2e-12)

    # the reverse pairing is the rest of the period, not the same lag
    assert edge_lag(axis, clock, reference, VDD / 2, 250e-12, 1e-9) == pytest.approx(250e-12 - lag, abs=0.2e-12)


def test_edge_lag_takes_rising_edges_only():
    print("edge_lag: an inverted clock lags by half a period more")
    axis = np.arange(0, 5e-9, 0.5e-12)
    reference = square(axis, 250e-12, 100e-12)
    clock = VDD - square(axis, 250e-12, 130e-12)
    assert edge_lag(axis, reference, clock, VDD / 2, 250e-12, 1e-9) == pytest.approx(155e-12, abs=0.5e-12)


def test_edge_lag_garbled_input_fails():
    print("edge_lag: a flat clock, a NaN and a start past the record")
    axis = np.arange(0, 2e-9, 0.5e-12)
    reference = square(axis, 250e-12, 100e-12)
    with pytest.raises(MeasureError):
        edge_lag(axis, reference, np.zeros(axis.size), VDD / 2, 250e-12, 0.0)
    broken = reference.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        edge_lag(axis, broken, reference, VDD / 2, 250e-12, 0.0)
    with pytest.raises(MeasureError):
        edge_lag(axis, reference, reference, VDD / 2, 250e-12, 3e-9)


def test_delivered_energy_of_a_clock_into_a_capacitor_is_cv2_at_the_source():
    print("delivered_energy_per_bit: a 4 GHz square wave through 100 ohm into 10 fF draws C V^2 a cycle")
    resistance, capacitance, period = 100.0, 10e-15, 250e-12
    axis = np.arange(0, 20 * period, 0.01e-12)
    source = np.where(np.mod(axis, period) < period / 2, VDD, 0.0)
    pin = np.zeros(axis.size)
    step = axis[1] - axis[0]
    for index in range(1, axis.size):
        pin[index] = pin[index - 1] + (source[index - 1] - pin[index - 1]) * step / (resistance * capacitance)
    current = -(source - pin) / resistance
    expected = capacitance * VDD ** 2 / period / 8e9
    energy = delivered_energy_per_bit(axis, [source], [current], 8e9, 2 * period, 18 * period)
    assert energy == pytest.approx(expected, rel=0.02, abs=0)
