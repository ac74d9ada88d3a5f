# PI measurement tests

import math
from types import SimpleNamespace

import numpy as np
import pytest

from rowlock import measure, pi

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


def test_period_error_rejects_unordered_edges():
    with pytest.raises(pi.PiError):
        pi.period_error([0.0, 2e-10, 1e-10])


# Code schedules

def test_code_pwl_follows_the_code():
    points = pi.code_pwl([(0.0, 15), (1e-9, 16)], bit=4)
    assert points == [(0.0, 0), (1e-9, 0), (1e-9 + pi.CODE_EDGE, 1)]


# Table windows

def simulated_edges(delays, hold, lead, capture_phase, arrivals=None):
    """Output edges of a PI that takes each code on its first edge after the code arrives

    Code index i arrives at START + lead + i * hold * PERIOD (the first one at 0).
    Its delay holds from the edge after the one that captured it, and a capture
    phase near a whole period makes that edge fall almost one period late.
    """
    reference = np.arange(0, 400) * PERIOD
    if arrivals is None:
        arrivals = [0.0] + [pi.START + lead + index * hold * PERIOD for index in range(1, len(delays))]
    edges = []
    current = 0
    for ck in reference[:-1]:
        edge = ck + delays[current] + capture_phase
        edges.append(edge)
        arrived = [index for index, when in enumerate(arrivals) if when < edge]
        current = arrived[-1]
    return reference, np.array(edges)


@pytest.mark.parametrize("capture_phase", [5e-12, 248e-12])
def test_windows_after_the_hold_see_each_code_whatever_the_capture_phase(capture_phase):
    delays = np.array([0.0, 4e-12, 9e-12, 13e-12, 20e-12])
    hold, lead = 2, pi.LEAD_CYCLES * PERIOD
    reference, output = simulated_edges(delays, hold, lead, capture_phase)
    windows = pi.table_windows(list(range(delays.size)), hold, lead)
    print("windows:", [(round(start * 1e9, 3), round(stop * 1e9, 3)) for start, stop in windows])
    measured = pi.delays_in_windows(reference, output, windows)
    expected = np.mod(delays + capture_phase, PERIOD)
    assert measured == pytest.approx(expected, abs=1e-15)


def test_table_windows_follow_the_hold():
    windows = pi.table_windows([7, 8, 9], 2, phase=2 * PERIOD)
    assert windows[0] == pytest.approx((pi.START + 4 * PERIOD, pi.START + 5 * PERIOD))
    assert windows[2] == pytest.approx((pi.START + 8 * PERIOD, pi.START + 9 * PERIOD))


def test_tracked_arrivals_move_by_the_code_step():
    arrivals = pi.table_arrivals([62, 63, 0], 2, phase=1e-12, track=True)
    print("tracked arrivals:", [round(when * 1e12, 3) for when in arrivals])
    assert arrivals[0] == pytest.approx(pi.START + 1e-12)
    assert arrivals[1] == pytest.approx(pi.START + 1e-12 + 2 * PERIOD + LSB)
    assert arrivals[2] == pytest.approx(pi.START + 1e-12 + 4 * PERIOD + 2 * LSB)
    fixed = pi.table_arrivals([62, 63, 0], 2, phase=1e-12)
    assert fixed[2] == pytest.approx(pi.START + 1e-12 + 4 * PERIOD)


@pytest.mark.parametrize("capture_phase", [5e-12, 248e-12])
def test_tracked_windows_see_each_code(capture_phase):
    codes = list(range(8))
    delays = LSB * np.arange(8) + np.array([0, 1, -1, 2, 0, -2, 1, 0]) * 1e-12
    hold, phase = 2, pi.LEAD_CYCLES * PERIOD + pi.TABLE_ARRIVAL
    schedule = pi.table_schedule(codes, hold, phase, track=True)
    reference, output = simulated_edges(delays, hold, phase, capture_phase, [when for when, _ in schedule])
    windows = pi.table_windows(codes, hold, phase, track=True)
    measured = pi.delays_in_windows(reference, output, windows)
    assert measured == pytest.approx(np.mod(delays + capture_phase, PERIOD), abs=1e-15)


def test_table_needs_two_cycles_of_hold():
    with pytest.raises(pi.PiError):
        pi.delay_table(None, "data", 0, hold=1, codes=[0, 1])


# Header copies

HEADER = "* ss\n.include models\n.option seed=1\n.temp 125\n.param vdd=0.665\n.param wscale=1.0\n"


def header_context(tmp_path, text=HEADER):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return SimpleNamespace(header=header, workdir=tmp_path)


def test_header_copy_sets_seed_and_wire_scale(tmp_path):
    copied = pi.header_copy(header_context(tmp_path), seed=2, wscale=2)
    text = copied.header.read_text()
    assert ".option seed=2\n" in text and ".param wscale=2\n" in text
    assert ".option seed=1" not in text and "wscale=1.0" not in text
    assert ".temp 125" in text


@pytest.mark.parametrize("text", [HEADER.replace(".option seed=1\n", ""),
                                  HEADER + ".option seed=3\n",
                                  HEADER.replace(".param wscale=1.0\n", "")])
def test_header_copy_fails_on_a_missing_or_doubled_line(tmp_path, text):
    with pytest.raises(pi.PiError):
        pi.header_copy(header_context(tmp_path, text), seed=2, wscale=2)


# Spacing windows

def test_spacing_windows_leave_out_the_settling_cycles():
    windows = pi.spacing_windows(3, hold=8, settle=5)
    print("spacing windows:", [(round(start * 1e9, 3), round(stop * 1e9, 3)) for start, stop in windows])
    assert windows[0] == pytest.approx((pi.START + 5 * PERIOD, pi.START + 8 * PERIOD))
    assert windows[2] == pytest.approx((pi.START + 21 * PERIOD, pi.START + 24 * PERIOD))


@pytest.mark.parametrize("hold, settle", [(3, 3), (3, 4), (3, -1)])
def test_spacing_windows_need_a_settled_cycle(hold, settle):
    with pytest.raises(pi.PiError):
        pi.spacing_windows(2, hold=hold, settle=settle)


def square(time, delay, period=pi.PERIOD):
    """Unit square wave whose rising crossings fall at delay plus whole periods"""
    return (np.mod(time - delay, period) < period / 2).astype(float)


@pytest.mark.parametrize("skew", [3e-12, -3e-12])
def test_pair_skew_gives_the_sign_of_a_late_or_early_clkb(skew):
    print(f"clkb {skew * 1e12:+.0f} ps off half a period after clk")
    time = np.arange(0, 5e-9, 0.1e-12)
    clk = square(time, 40e-12)
    clkb = square(time, 40e-12 + pi.PERIOD / 2 + skew)
    assert pi.pair_skew(time, clk, clkb, 0.5, 1e-9) == pytest.approx(skew, abs=0.2e-12)


def test_pair_skew_without_edges_fails():
    print("a clkb that never rises")
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        pi.pair_skew(time, square(time, 40e-12), np.zeros_like(time), 0.5, 0.5e-9)


# Pair spacing per code window

def pair_edges(lags_ps, period=pi.PERIOD):
    """clk rising every period from 1 ns, and clkb half a period plus each window's lag after the clk edge
    before the window's own; the clkb edge after the window's clk edge already carries the next lag"""
    clk = 1e-9 + np.arange(2 * len(lags_ps) + 1) * period
    lags = np.asarray(lags_ps) * 1e-12
    following = np.append(lags[1:], lags[-1])
    clkb = clk[:-1] + period / 2 + np.column_stack([lags, following]).reshape(-1)
    windows = [(clk[2 * index + 1] - 1e-12, clk[2 * index + 1] + period - 1e-12) for index in range(len(lags_ps))]
    return clk, clkb, windows


@pytest.mark.parametrize("lags", [[0.0, 7.5, 0.0, -3.0], [0.0, -7.5, 0.0, 3.0]])
def test_pair_spacing_gives_each_windows_clkb_lag_with_its_sign(lags):
    print(f"clkb lags {lags} ps from half a period, one per window")
    clk, clkb, windows = pair_edges(lags)
    spacings = pi.pair_spacing_in_windows(clk, clkb, windows)
    assert spacings * 1e12 == pytest.approx(lags, abs=1e-6)
    assert pi.worst_signed(spacings) * 1e12 == pytest.approx(lags[1])


def test_pair_spacing_fails_on_a_window_without_edges():
    clk, clkb, windows = pair_edges([0.0, 2.0])
    with pytest.raises(pi.PiError):
        pi.pair_spacing_in_windows(clk, clkb, windows + [(20e-9, 21e-9)])
    with pytest.raises(pi.PiError):
        pi.pair_spacing_in_windows(clk, clkb[:1], windows)
    with pytest.raises(pi.PiError):
        pi.pair_spacing_in_windows(clk, np.where(np.arange(clkb.size) == 1, np.nan, clkb), windows)


# Code walk

def test_walk_codes_turn_once_each_way_then_jump():
    print("every code by +1, every even code by -2, then a jump of 21")
    codes = pi.walk_codes(5)
    assert codes[:3] == [5, 6, 7] and codes[64] == 5
    assert codes[65:67] == [3, 1] and codes[96] == 5
    assert codes[-1] == (5 + pi.JUMP_CODES) % 64 and len(codes) == 98
    assert sorted(set(codes[:65])) == list(range(64))


@pytest.mark.parametrize("steps", [(0,), (3,), (1, 5)])
def test_walk_steps_that_miss_codes_fail(steps):
    with pytest.raises(pi.PiError):
        pi.walk_codes(0, steps)


def test_walk_arrivals_follow_each_code_and_keep_their_hold():
    print("codes 0, 1, 63 arrive a hold apart and move with the unwrapped code")
    arrivals, stop = pi.walk_arrivals([0, 1, 63], hold=8, lead=10, tail=5)
    first = pi.START + pi.TABLE_ARRIVAL + 10 * pi.PERIOD
    assert arrivals[1] == pytest.approx(first + pi.CODE_STEP, abs=1e-18)
    assert arrivals[2] == pytest.approx(first + 8 * pi.PERIOD - pi.CODE_STEP, abs=1e-18)
    assert stop == pytest.approx(arrivals[2] + 5 * pi.PERIOD, abs=1e-18)


@pytest.mark.parametrize("lag", [3e-12, -5e-12])
def test_cycle_spacings_give_each_cycle_its_signed_lag(lag):
    print(f"clkb {lag * 1e12:+.0f} ps from half a period, one cycle 10 ps later still")
    clk = 1e-9 + pi.PERIOD * np.arange(6)
    clkb = clk - pi.PERIOD / 2 + lag
    clkb[3] += 10e-12
    edges, spacings = pi.cycle_spacings(clk, clkb)
    expected = np.full(6, lag)
    expected[3] += 10e-12
    assert edges == pytest.approx(clk, abs=1e-18)
    assert spacings == pytest.approx(expected, abs=1e-16)


def test_cycle_spacings_fail_without_clkb_near():
    with pytest.raises(pi.PiError):
        pi.cycle_spacings([1e-9, 1.25e-9], [5e-9, 5.25e-9])


def test_cycle_duties_read_high_time_over_the_period():
    print("55% duty, one cycle at 45%")
    rise = 1e-9 + pi.PERIOD * np.arange(4)
    fall = rise + 0.55 * pi.PERIOD
    fall[2] = rise[2] + 0.45 * pi.PERIOD
    _, duties = pi.cycle_duties(rise, fall)
    assert duties == pytest.approx([0.55, 0.55, 0.45, 0.55], abs=1e-9)
    with pytest.raises(pi.PiError):
        pi.cycle_duties(rise, rise[:1] - 1e-9)


def test_settling_time_is_the_last_excursion_from_the_start():
    print("errors of 9, 6, -5, then within 4 ps from the fourth cycle")
    times = 1e-9 + pi.PERIOD * np.arange(8)
    values = np.array([9, 6, -5, 3, -2, 1, 0, 1]) * 1e-12
    assert pi.settling_time(times, values, 4e-12, times[0]) == pytest.approx(3 * pi.PERIOD, abs=1e-18)
    assert pi.settling_time(times, values, 4e-12, times[3]) == pytest.approx(0.0, abs=1e-18)
    assert pi.settling_time(times, -values, 4e-12, times[0]) == pytest.approx(3 * pi.PERIOD, abs=1e-18)


def test_settling_time_fails_when_it_never_settles_or_on_garbled_input():
    times = 1e-9 + pi.PERIOD * np.arange(4)
    with pytest.raises(pi.PiError, match="end of the hold"):
        pi.settling_time(times, np.array([1, 1, 1, 5]) * 1e-12, 4e-12, times[0])
    with pytest.raises(pi.PiError):
        pi.settling_time(times, [1e-12, np.nan, 0, 0], 4e-12, times[0])
    with pytest.raises(pi.PiError):
        pi.settling_time(times, [0.0, 0.0], 4e-12, times[0])
    with pytest.raises(pi.PiError, match="no sample"):
        pi.settling_time(times, np.zeros(4), 4e-12, 1.0)


@pytest.mark.parametrize("duty, quadrature", [(0.35, 0.0), (0.5, 20e-12)])
def test_reference_clocks_outside_their_range_fail(duty, quadrature):
    with pytest.raises(pi.PiError):
        pi.clock_sources(duty, quadrature)


def test_reference_duty_and_quadrature_move_the_right_edges():
    print("48% duty and 2 ps of quadrature error")
    lines = pi.clock_sources(0.48, 2e-12)
    fields = {line.split()[0]: line for line in lines if line.startswith("V")}
    delay = lambda name: float(fields[name].split("pulse(")[1].split()[2])
    width = lambda name: float(fields[name].split("pulse(")[1].split()[5])
    assert delay("Vck90") - delay("Vck0") == pytest.approx(pi.QUADRANT + 2e-12, abs=1e-18)
    assert delay("Vck180") - delay("Vck0") == pytest.approx(2 * pi.QUADRANT, abs=1e-18)
    assert width("Vck0") == pytest.approx(0.48 * pi.PERIOD - pi.CLOCK_EDGE, abs=1e-18)


def square_wave(axis, rises, duty=0.5):
    """0/1 wave that rises at each time in rises and stays high for duty of a period"""
    wave = np.zeros_like(axis)
    for rise in rises:
        wave[(axis >= rise) & (axis < rise + duty * pi.PERIOD)] = 1.0
    return wave


def test_walk_figures_read_steps_startup_and_jump():
    print("clkb 6 ps late in one step, 9 ps late until 2 ns into the start-up, 5 ps late for 1 ns after the jump")
    axis = np.arange(0.0, 16e-9, 0.5e-12)
    rises = 0.1e-9 + pi.PERIOD * np.arange(62)
    arrivals = [pi.START, 5e-9, 7e-9, 9e-9, 11e-9]
    lag = np.where(rises < 2e-9, 9e-12, 1e-12)
    lag[(rises >= 7.5e-9) & (rises < 8.5e-9)] = -6e-12
    lag[(rises >= 11e-9) & (rises < 12e-9)] = 5e-12
    wave = {"dclk": square_wave(axis, rises, 0.53), "dclkb": square_wave(axis, rises + pi.PERIOD / 2 + lag),
            "eclk": square_wave(axis, rises), "eclkb": square_wave(axis, rises + pi.PERIOD / 2)}
    figures = pi.walk_figures(axis, wave, arrivals, 0.5)
    assert figures["walk_steps"] == 3
    assert figures["walk_data_pair_spacing_ps"] == pytest.approx(-6.0, abs=0.6)
    assert figures["walk_edge_pair_spacing_ps"] == pytest.approx(0.0, abs=0.6)
    assert figures["walk_data_duty_pct"] == pytest.approx(53.0, abs=0.05)
    assert figures["walk_data_startup_settle_ns"] == pytest.approx(2.0, abs=0.26)
    assert figures["walk_data_jump_settle_ns"] == pytest.approx(1.1, abs=0.26)
    assert figures["walk_data_startup_settled"] == 1 and figures["walk_edge_jump_settled"] == 1


def test_walk_figures_flag_a_pair_that_never_settles():
    print("clkb 7 ps late throughout")
    axis = np.arange(0.0, 16e-9, 0.5e-12)
    rises = 0.1e-9 + pi.PERIOD * np.arange(62)
    arrivals = [pi.START, 5e-9, 7e-9, 9e-9, 11e-9]
    wave = {"dclk": square_wave(axis, rises), "dclkb": square_wave(axis, rises + pi.PERIOD / 2 + 7e-12),
            "eclk": square_wave(axis, rises), "eclkb": square_wave(axis, rises + pi.PERIOD / 2)}
    figures = pi.walk_figures(axis, wave, arrivals, 0.5)
    assert figures["walk_data_startup_settled"] == 0 and figures["walk_data_jump_settled"] == 0
    assert figures["walk_edge_startup_settled"] == 1


def test_behavioural_clocks_cross_where_the_pulses_do():
    print("48% duty and 2 ps of quadrature error, without breakpoints")
    lines = pi.clock_sources(0.48, 2e-12, breakpoints=False)
    assert not [line for line in lines if line.startswith("V")]
    expressions = {line.split()[0]: line.split(" v=", 1)[1] for line in lines if line.startswith("B")}
    assert sorted(expressions) == ["Bck0", "Bck180", "Bck270", "Bck90"]

    def level(name, time):
        text = expressions[name].replace("time", f"({time!r})").replace("vdd", "1.0")
        return eval(text, {"min": min, "max": max, "floor": math.floor})

    rise0 = pi.START / 2 + 4 * PERIOD + pi.CLOCK_EDGE / 2
    fall0 = rise0 + 0.48 * PERIOD
    for name, lag in (("Bck0", 0.0), ("Bck90", pi.QUADRANT + 2e-12), ("Bck180", 2 * pi.QUADRANT),
                      ("Bck270", 3 * pi.QUADRANT + 2e-12)):
        assert level(name, rise0 + lag) == pytest.approx(0.5)
        assert level(name, rise0 + lag + 5e-12) == pytest.approx(0.7)
        assert level(name, fall0 + lag) == pytest.approx(0.5)
        assert level(name, fall0 + lag + 5e-12) == pytest.approx(0.3)


def test_both_pi_lanes_carry_the_divider_input():
    print("clk_d and clk_e each drive one divider inverter in the lane, so both PI benches load them")
    for prefix in ("d", "e"):
        text = "\n".join(pi.pi_lane(prefix))
        assert f"Cw_div_{prefix}clk " in text
        assert f"div_{prefix}clkb" not in text
    assert "Cw_div_" not in "\n".join(pi.pi_lane("e", divider=False))
