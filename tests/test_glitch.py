"""Glitch run through the code register"""

import re

import numpy as np
import pytest

from rowlock import glitch, pi

PERIOD = pi.PERIOD


# Schedule

def test_schedule_crosses_every_boundary_both_ways_by_one_and_two():
    print("schedule: boundaries 16, 32, 48 and the wrap, steps of +-1 and +-2")
    words = glitch.glitch_schedule()
    crossed = glitch.crossed_boundaries(words)
    for boundary in (16, 32, 48, 0):
        for step in (1, -1, 2, -2):
            assert (boundary, step) in crossed, (boundary, step)


def test_schedule_steps_by_at_most_two_outside_the_jumps():
    print("schedule: every step word moves by 1 or 2, every jump upward by at most 16")
    words = glitch.glitch_schedule()
    for before, after in zip(words, words[1:]):
        change = (after["code"] - before["code"] + 32) % 64 - 32
        if after["kind"] == "step":
            assert abs(change) in (1, 2) and change == after["step"]
        elif after["kind"] == "jump":
            assert 0 < after["step"] <= 16 and (before["code"] + after["step"]) % 64 == after["code"]
        else:
            assert change == 0
    parts = [word["part"] for word in words if word["kind"] == "step"]
    assert parts.count("boundary") == 16 and parts.count("middle") == 8
    assert [word["kind"] for word in words[:glitch.LEAD_WORDS]] == ["lead"] * glitch.LEAD_WORDS


def test_schedule_without_boundaries_fails():
    with pytest.raises(glitch.GlitchError):
        glitch.glitch_schedule(())


def test_predicted_edges_follow_the_code_slope():
    print("predicted clk_word edges: one word apart, moved by the code change before")
    words = glitch.glitch_schedule((16,), starts=(), lead=2)
    edges = glitch.predicted_edges(words, 2e-9)
    assert edges[0] == pytest.approx(2e-9)
    assert edges[2] - edges[1] == pytest.approx(glitch.WORD)
    # word 2 loads code 16, so word 3 loads one code step later
    assert edges[3] - edges[2] == pytest.approx(glitch.WORD + pi.CODE_STEP)
    assert edges[4] - edges[3] == pytest.approx(glitch.WORD - pi.CODE_STEP)


DELAYS = {"short": (25e-12, 27e-12), "short_skew": (53e-12, 55e-12), "long": (118e-12, 120e-12),
          "long_skew": (145e-12, 147e-12)}


def chain(lines, node):
    """Preset values of a bit's flop chain, the current word first, and the node each stage takes"""
    stages = [line.split() for line in lines if line.startswith(f"A{node}_s")]
    return [int(parts[-1][-1]) for parts in stages], [parts[1] for parts in stages]


def test_launch_chains_hold_each_word_in_turn():
    print("launch sequencer: each bit's chain is preset to the bit in every word, the first word at its output")
    words = glitch.glitch_schedule((16,), starts=(), lead=1)
    lines = glitch.launch_sequencer(words, 2e-9, DELAYS, 0.7)
    codes = [word["code"] for word in words]
    for bit in range(6):
        values, takes = chain(lines, f"pid{bit}")
        assert values == [(code >> bit) & 1 for code in codes]
        assert takes == [f"pid{bit}_s{index}" for index in range(1, len(codes))] + [f"pid{bit}_s{len(codes) - 1}"]
        values, _ = chain(lines, f"pie{bit}")
        assert values == [((code + 16) % 64 >> bit) & 1 for code in codes]


def test_launch_taps_wait_their_measured_delays():
    print("launch sequencer: even data bits on the short tap, odd edge bits on the skewed long tap")
    lines = glitch.launch_sequencer(glitch.glitch_schedule((16,), starts=(), lead=1), 2e-9, DELAYS, 0.7)
    assert "Apid4_tap pid4_s0 pid4_late launch_short" in lines
    assert "Apie5_tap pie5_s0 pie5_late launch_long_skew" in lines
    model = [line for line in lines if line.startswith(".model launch_long_skew ")][0]
    settings = dict(re.findall(r"(\w+)=([^\s)]+)", model))
    rise, fall = float(settings["rise_delay"]), float(settings["fall_delay"])
    assert rise == pytest.approx(145e-12 - 5e-12 - pi.CODE_EDGE / 2)
    assert fall == pytest.approx(147e-12 - 5e-12 - pi.CODE_EDGE / 2)


def test_launch_chains_shift_only_after_the_anchor():
    lines = glitch.launch_sequencer(glitch.glitch_schedule((16,), starts=(), lead=1), 2e-9, DELAYS, 0.7)
    enable = [line for line in lines if line.startswith("Vlaunch_enable ")][0]
    assert f"{2e-9 + glitch.WORD / 4:.6g} 0 " in enable


def launch_waves(rise=30e-12, fall=40e-12, start=1e-9):
    """A clock falling every 2 ns and a Q that moves rise or fall later, alternately up and down"""
    time = np.arange(0, 12e-9, 1e-12)
    clock = np.where((time % 2e-9) < 1e-9, 0.7, 0.0)
    q = np.zeros_like(time)
    level = 0.0
    for index, edge in enumerate(np.arange(start, 12e-9, 2e-9)):
        level = 0.7 - level
        q[time >= edge + (rise if level else fall)] = level
    waves = {"clk_logic": clock}
    for tap in glitch.TAP_BUFFERS:
        waves[f"q_{tap}"] = q
    return time, waves


@pytest.mark.parametrize("rise, fall", [(30e-12, 40e-12), (40e-12, 30e-12)])
def test_launch_delays_keep_rise_and_fall_apart(rise, fall):
    print(f"launch delays: Q rises {rise * 1e12:.0f} ps and falls {fall * 1e12:.0f} ps after the clock falls")
    time, waves = launch_waves(rise, fall)
    delays = glitch.launch_delays(time, waves, 0.35)
    for tap in glitch.TAP_BUFFERS:
        assert delays[tap][0] == pytest.approx(rise, abs=2e-12)
        assert delays[tap][1] == pytest.approx(fall, abs=2e-12)


def test_launch_delays_refuse_a_flop_that_never_moves():
    time, waves = launch_waves()
    waves["q_long"] = np.zeros_like(time)
    with pytest.raises(glitch.GlitchError, match="long"):
        glitch.launch_delays(time, waves, 0.35)


# Lost and extra pulses

def test_slipped_pulses_count_lost_and_extra_pulses():
    print("slipped pulses: a doubled period lost one pulse, a split period gained one")
    periods = np.array([PERIOD, 2 * PERIOD, PERIOD, 0.3 * PERIOD, 0.7 * PERIOD, 3 * PERIOD])
    assert glitch.slipped_pulses(periods) == (3, 1)
    assert glitch.slipped_pulses(np.full(8, PERIOD + 5e-12)) == (0, 0)


@pytest.mark.parametrize("periods", [[], [PERIOD, -PERIOD], [PERIOD, float("nan")]])
def test_slipped_pulses_refuse_garbled_periods(periods):
    with pytest.raises(pi.PiError):
        glitch.slipped_pulses(np.array(periods, dtype=float))


# Divider slip

def edge_train(words=6, cycles=8, start=1e-9):
    clocks = start + np.arange(words * cycles + 1) * PERIOD + 20e-12
    word = start + np.arange(words + 1) * cycles * PERIOD + 130e-12
    return word, clocks


def test_clean_divider_passes():
    print("slip: eight clk_d edges in every clk_word period")
    word, clocks = edge_train()
    assert glitch.check_divider(word, clocks) == 6


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_missing_or_extra_clock_edge_is_a_slip(change):
    print(f"slip: one {change} clk_d edge in the third word")
    word, clocks = edge_train()
    if change == "missing":
        clocks = np.delete(clocks, 19)
    else:
        clocks = np.sort(np.append(clocks, clocks[19] + 100e-12))
    with pytest.raises(glitch.GlitchError, match="slipped"):
        glitch.check_divider(word, clocks)


def test_slip_check_refuses_garbled_edges():
    word, clocks = edge_train()
    with pytest.raises(pi.PiError):
        glitch.check_divider(word[:1], clocks)
    with pytest.raises(pi.PiError):
        glitch.check_divider(word[::-1], clocks)
    with pytest.raises(pi.PiError):
        glitch.check_divider(word, np.append(clocks, np.nan))


# Period error

@pytest.mark.parametrize("data, edge, name, value", [
    (3e-12, -7e-12, "clk_e", -7e-12),
    (-7e-12, 3e-12, "clk_d", -7e-12),
    (6e-12, -2e-12, "clk_d", 6e-12),
    (-2e-12, 6e-12, "clk_e", 6e-12),
])
def test_worst_period_error_picks_the_larger_and_keeps_its_sign(data, edge, name, value):
    print(f"worst period error: clk_d {data * 1e12:+.0f} ps, clk_e {edge * 1e12:+.0f} ps")
    assert glitch.worst_period_error({"clk_d": data, "clk_e": edge}) == (name, pytest.approx(value, abs=1e-18))


@pytest.mark.parametrize("errors", [{}, {"clk_d": float("nan"), "clk_e": 1e-12}, {"clk_d": None}])
def test_worst_period_error_refuses_missing_values(errors):
    with pytest.raises(glitch.GlitchError):
        glitch.worst_period_error(errors)


def test_excluded_window_drops_its_periods():
    print("periods: a jump window drops the long period that ends in it")
    periods = np.full(10, PERIOD)
    periods[4] = PERIOD + 60e-12
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    kept = glitch.periods_outside(edges, [(edges[5] - 1e-12, edges[5] + 1e-12)])
    assert kept.size == 9
    assert np.max(np.abs(kept - PERIOD)) < 1e-16
    with pytest.raises(pi.PiError):
        glitch.periods_outside(edges[::-1], [])


# Margins

def test_margins_of_known_transitions():
    print("margins: clock edges at 0, 2 and 4 ns, transitions at 1.15 and 2.97 ns")
    edges = np.array([0.0, 2e-9, 4e-9])
    setup, hold = glitch.transition_margins([1.15e-9, 2.97e-9], edges)
    # 2 - 1.15 = 0.85 ns and 4 - 2.97 = 1.03 ns before the next edge
    assert setup == pytest.approx(0.85e-9, abs=1e-15)
    # 1.15 - 0 = 1.15 ns and 2.97 - 2 = 0.97 ns after the edge before
    assert hold == pytest.approx(0.97e-9, abs=1e-15)


def test_margins_swap_when_the_transition_moves_past_the_middle():
    edges = np.array([0.0, 250e-12, 500e-12])
    setup, hold = glitch.transition_margins([40e-12, 460e-12], edges)
    assert setup == pytest.approx(40e-12, abs=1e-18)
    assert hold == pytest.approx(40e-12, abs=1e-18)
    setup, hold = glitch.transition_margins([200e-12], edges)
    assert (setup, hold) == (pytest.approx(50e-12, abs=1e-18), pytest.approx(200e-12, abs=1e-18))


@pytest.mark.parametrize("transitions, edges", [
    ([], [0.0, 1e-9]),
    ([0.5e-9], [0.0]),
    ([2e-9], [0.0, 1e-9]),
    ([0.5e-9], [1e-9, 0.0]),
    (["x"], [0.0, 1e-9]),
    ([np.nan], [0.0, 1e-9]),
])
def test_margins_refuse_missing_or_garbled_input(transitions, edges):
    with pytest.raises(pi.PiError):
        glitch.transition_margins(transitions, edges)


def test_events_after_reference_edges():
    print("arrival: events measured from the last clk_d edge before them")
    reference = np.array([0.0, 250e-12, 500e-12])
    assert glitch.after_reference([130e-12, 380e-12, 250e-12], reference) == pytest.approx(
        [130e-12, 130e-12, 0.0], abs=1e-18)
    with pytest.raises(glitch.GlitchError):
        glitch.after_reference([-1e-12], reference)


# Register contents

def test_loaded_codes_must_match_the_schedule():
    print("register: held codes checked just before each clk_word edge")
    words = glitch.glitch_schedule((16,), starts=(), lead=2)
    edges = 1e-9 + np.arange(len(words)) * glitch.WORD
    time = np.linspace(0, edges[-1] + glitch.WORD, 20001)
    waves = {}
    for prefix, offset in (("d", 0), ("e", 16)):
        for bit in range(6):
            wave = np.zeros_like(time)
            for index, word in enumerate(words):
                code = (word["code"] + offset) % 64
                wave[time >= edges[index] + 100e-12] = 0.7 * ((code >> bit) & 1)
            waves[f"{prefix}code{bit}"] = wave
    glitch.check_loaded_codes(time, waves, words, edges, 0.35)
    waves["ecode0"] = 0.7 - waves["ecode0"]
    with pytest.raises(glitch.GlitchError, match="e code"):
        glitch.check_loaded_codes(time, waves, words, edges, 0.35)


# Crossed corners

HEADER = "* ff\n.include models\n.option seed=1\n.temp -40\n.param vdd=0.735\n.param rscale=0.8\n.param cscale=0.8\n"


def crossed_base(tmp_path):
    from types import SimpleNamespace

    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    return SimpleNamespace(header=header, workdir=tmp_path, vdd=0.735, temp=-40.0,
                           params={"rscale": 0.8, "cscale": 0.8})


def test_crossed_context_moves_supply_temperature_and_passives(tmp_path):
    print("crossing: ff at 0.665 V and 125 C, and ff with the passives at 1.2")
    base = crossed_base(tmp_path)
    hot = glitch.crossed_context(base, ["vdd=0.665", "temp=125"])
    text = hot.header.read_text()
    assert ".param vdd=0.665" in text and ".temp 125" in text and ".param vdd=0.735" not in text
    assert hot.vdd == 0.665 and base.vdd == 0.735
    passives = glitch.crossed_context(base, ["rscale=1.2", "cscale=1.2"])
    assert passives.params == {"rscale": 1.2, "cscale": 1.2} and base.params["rscale"] == 0.8


@pytest.mark.parametrize("setting", ["vdd", "vdd=high", "nokit=1", "wscale=2"])
def test_crossed_context_refuses_a_garbled_or_unknown_value(tmp_path, setting):
    with pytest.raises(pi.PiError):
        glitch.crossed_context(crossed_base(tmp_path), [setting])


@pytest.mark.parametrize("step, seconds", [("2p", 2e-12), ("4p", 4e-12), ("500f", 0.5e-12)])
def test_time_steps_read_as_seconds(step, seconds):
    assert glitch.spice_seconds(step) == pytest.approx(seconds)


@pytest.mark.parametrize("step", ["", "p", "2x", "twop"])
def test_garbled_time_step_fails(step):
    with pytest.raises(glitch.GlitchError):
        glitch.spice_seconds(step)


def test_events_inside_an_excluded_window_are_left_out():
    kept = glitch.outside([1e-9, 2e-9, 3e-9], [(1.5e-9, 2.5e-9)])
    assert list(kept) == [1e-9, 3e-9]


# Mid-quadrant steps

def test_mid_quadrant_walks_step_by_two_and_one_inside_their_quadrants():
    print("mid-quadrant: walks from 5 and 37 by +2, -2, +1, -1, edge codes from 21 and 53, no boundary crossed")
    words = glitch.glitch_schedule()
    middle = [(before["code"], after["code"]) for before, after in zip(words, words[1:])
              if after["kind"] == "step" and after["part"] == "middle"]
    assert middle == [(5, 7), (7, 5), (5, 6), (6, 5), (37, 39), (39, 37), (37, 38), (38, 37)]
    assert {glitch.edge_code(code) for pair in middle for code in pair} == {21, 22, 23, 53, 54, 55}
    assert not any(boundary for boundary, _ in glitch.crossed_boundaries(
        [word for word in words if word["part"] == "middle"]))


def test_mid_quadrant_jumps_climb_between_the_groups_in_code_order():
    words = glitch.glitch_schedule()
    assert [word["code"] for word in words if word["kind"] == "jump"] == [15, 31, 37, 47, 63]
    assert words[0]["code"] == 5


@pytest.mark.parametrize("starts", [(15,), (14,), (64,), (-1,), ("x",), (4.5,)])
def test_mid_quadrant_walk_refuses_a_crossing_or_garbled_start(starts):
    with pytest.raises(glitch.GlitchError):
        glitch.glitch_schedule(starts=starts)


# Largest period change over the step words

def clock_edges(periods, start=1e-9):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_largest_period_change_inside_the_step_words():
    print("step words: a 6 ps long period inside a step word, a 30 ps one outside")
    periods = np.full(40, PERIOD)
    periods[5] = PERIOD + 6e-12
    periods[30] = PERIOD - 30e-12
    edges = clock_edges(periods)
    window = (edges[2], edges[10])
    name, change = glitch.largest_period_change({"clk_d": edges}, [window])
    assert name == "clk_d" and change == pytest.approx(6e-12, abs=1e-16)
    name, change = glitch.largest_period_change({"clk_d": edges}, [window, (edges[25], edges[35])])
    assert change == pytest.approx(30e-12, abs=1e-16)
    # a jump window drops the period that ends in it
    name, change = glitch.largest_period_change({"clk_d": edges}, [window], [(edges[6] - 1e-12, edges[6] + 1e-12)])
    assert change < 1e-16


@pytest.mark.parametrize("first, second, name", [(4e-12, -9e-12, "clk_eb"), (-9e-12, 4e-12, "clk_d")])
def test_largest_period_change_picks_the_worse_clock(first, second, name):
    print(f"step words: clk_d off by {first * 1e12:+.0f} ps, clk_eb by {second * 1e12:+.0f} ps")
    data, complement = np.full(12, PERIOD), np.full(12, PERIOD)
    data[4] += first
    complement[6] += second
    clocks = {"clk_d": clock_edges(data), "clk_eb": clock_edges(complement, 1.125e-9)}
    found = glitch.largest_period_change(clocks, [(0.0, 5e-9)])
    assert found == (name, pytest.approx(9e-12, abs=1e-16))


def test_largest_period_change_refuses_missing_input():
    edges = clock_edges(np.full(12, PERIOD))
    with pytest.raises(glitch.GlitchError):
        glitch.largest_period_change({}, [(0.0, 5e-9)])
    with pytest.raises(glitch.GlitchError):
        glitch.largest_period_change({"clk_d": edges}, [])
    with pytest.raises(glitch.GlitchError, match="clk_db"):
        glitch.largest_period_change({"clk_d": edges, "clk_db": edges + 10e-9}, [(0.0, 5e-9)])
    with pytest.raises(pi.PiError):
        glitch.largest_period_change({"clk_d": edges[::-1]}, [(0.0, 5e-9)])


# Restart

def restart_clocks(release=10e-9, stop=24.5e-9, data_from=12.0e-9, word_from=13.3e-9, word_period=glitch.WORD):
    """clk_d and clk_word running before the release, stopping there and starting again"""
    data = np.concatenate([np.arange(1e-9, release, PERIOD), np.arange(data_from, stop, PERIOD)])
    word = np.concatenate([np.arange(1.3e-9, release, glitch.WORD), np.arange(word_from, stop, word_period)])
    return word, {"clk_d": (data, PERIOD), "clk_word": (word, glitch.WORD)}


def test_restart_waits_for_the_first_word_edge_with_every_clock_running():
    print("restart: clk_d back at 12.0 ns, clk_word at 13.3 ns, release at 10 ns gives 3.3 ns")
    word, clocks = restart_clocks()
    assert glitch.restart_time(10e-9, 24.5e-9, word, clocks) == pytest.approx(3.3e-9, abs=1e-15)


@pytest.mark.parametrize("data_from, word_from, expected", [(14.0e-9, 13.3e-9, 5.3e-9), (12.0e-9, 15.3e-9, 5.3e-9),
                                                            (11.0e-9, 11.3e-9, 1.3e-9)])
def test_restart_takes_the_later_clock(data_from, word_from, expected):
    print(f"restart: clk_d back at {data_from * 1e9:.1f} ns, clk_word at {word_from * 1e9:.1f} ns")
    word, clocks = restart_clocks(data_from=data_from, word_from=word_from)
    assert glitch.restart_time(10e-9, 24.5e-9, word, clocks) == pytest.approx(expected, abs=1e-15)


def test_restart_refuses_a_clock_at_half_rate_or_stopped():
    print("restart: clk_word at twice its period, or clk_d stopping before the end, never restarts")
    word, clocks = restart_clocks(word_period=2 * glitch.WORD)
    with pytest.raises(glitch.GlitchError, match="clk_word"):
        glitch.restart_time(10e-9, 24.5e-9, word, clocks)
    word, clocks = restart_clocks()
    data = clocks["clk_d"][0]
    clocks["clk_d"] = (data[data < 20e-9], PERIOD)
    with pytest.raises(glitch.GlitchError, match="clk_d"):
        glitch.restart_time(10e-9, 24.5e-9, word, clocks)
    clocks["clk_d"] = (np.array([]), PERIOD)
    with pytest.raises(glitch.GlitchError, match="clk_d"):
        glitch.restart_time(10e-9, 24.5e-9, word, clocks)
    with pytest.raises(glitch.GlitchError):
        glitch.restart_time(10e-9, 24.5e-9, word, {})
    with pytest.raises(glitch.GlitchError):
        glitch.restart_time(10e-9, 24.5e-9, word, {"clk_d": (data[::-1], PERIOD)})


def test_load_time_is_the_last_move_into_the_code():
    assert glitch.load_time(10e-9, [9e-9, 12.3e-9, 12.31e-9], 40, 40) == pytest.approx(2.31e-9, abs=1e-15)
    assert glitch.load_time(10e-9, [9e-9], 0, 0) == 0.0
    with pytest.raises(glitch.GlitchError, match="41"):
        glitch.load_time(10e-9, [12.3e-9], 41, 40)
    with pytest.raises(glitch.GlitchError):
        glitch.load_time(10e-9, [np.nan], 40, 40)


def square(time, rises, period):
    """A wave high for half a period after each rise"""
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + period / 2)] = 0.7
    return wave


def restart_waves(data_code=40, load=13.6e-9, cleared=True):
    """A restart run: the clear from 9.25 to 10 ns, clocks back as in restart_clocks, codes loaded at load"""
    time = np.arange(0.0, 24.5e-9, 5e-12)
    word, clocks = restart_clocks()
    waves = {"dclk": square(time, clocks["clk_d"][0], PERIOD), "dclkb": square(time, clocks["clk_d"][0] + PERIOD / 2,
                                                                                 PERIOD),
             "clk_word": square(time, word, glitch.WORD), "clk_code_d": square(time, word + PERIOD, glitch.WORD),
             "clk_code_e": square(time, word + 50e-12, glitch.WORD)}
    waves["rst_n"] = np.where((time >= 9.25e-9) & (time < 10e-9), 0.0, 0.7)
    for prefix, code in (("d", data_code), ("e", glitch.edge_code(data_code))):
        for bit in range(6):
            value = 0.7 * ((code >> bit) & 1)
            wave = np.full_like(time, value)
            if cleared:
                wave[(time >= 9.3e-9) & (time < load)] = 0.0
            waves[f"{prefix}code{bit}"] = wave
    return time, waves


def test_restart_words_of_a_cleared_lane():
    print("restart: clocks running 3.3 ns and codes 3.6 ns after the release give 1.8 words")
    time, waves = restart_waves()
    release, words = glitch.restart_words(time, waves, 0.35, 40)
    assert release == pytest.approx(10e-9, abs=5e-12)
    assert words == pytest.approx(3.6e-9 / glitch.WORD, abs=0.01)
    time, waves = restart_waves(load=12.0e-9)
    assert glitch.restart_words(time, waves, 0.35, 40)[1] == pytest.approx(3.3e-9 / glitch.WORD, abs=0.01)


def test_restart_words_refuse_a_missing_clear_or_code():
    print("restart: a register that did not clear, loads the wrong code or a run too short fails")
    time, waves = restart_waves(cleared=False)
    with pytest.raises(glitch.GlitchError, match="release"):
        glitch.restart_words(time, waves, 0.35, 40)
    time, waves = restart_waves()
    with pytest.raises(glitch.GlitchError, match="instead of 41"):
        glitch.restart_words(time, waves, 0.35, 41)
    with pytest.raises(glitch.GlitchError, match="short of"):
        glitch.restart_words(time[time < 14.5e-9], {name: wave[time < 14.5e-9] for name, wave in waves.items()}, 0.35, 40)
    waves["rst_n"] = np.full_like(time, 0.7)
    with pytest.raises(glitch.GlitchError, match="released"):
        glitch.restart_words(time, waves, 0.35, 40)


def test_reset_source_keeps_the_bench_clear_and_adds_pulses():
    print("rst_n: the bench's clear unchanged, a pulse crossing mid-rail at its instants")
    assert glitch.reset_source() == "Vrst_n rst_n 0 pwl(0 0 3e-10 0 3.2e-10 {vdd})"
    assert glitch.reset_source(None) == "Vrst_n rst_n 0 {vdd}"
    line = glitch.reset_source(pulses=[(2.5e-9, 3.25e-9)])
    assert line.endswith("2.49e-09 {vdd} 2.51e-09 0 3.24e-09 0 3.26e-09 {vdd})")
    with pytest.raises(glitch.GlitchError):
        glitch.reset_source(pulses=[(0.2e-9, 1e-9)])
    with pytest.raises(glitch.GlitchError):
        glitch.reset_source(pulses=[(2e-9, 2.01e-9)])


def test_settled_edge_and_phase():
    print("phase: the last clk_d edge 3 periods clear of a code change, and the clear 1/3 period after an edge")
    edges = 1e-9 + np.arange(20) * PERIOD
    changes = [0.02e-9, 2.1e-9]
    assert glitch.settled_edge(edges, changes, 3 * PERIOD) == pytest.approx(edges[-1])
    # edges up to 2.75 ns: the last one clear of both changes is the one at 2.0 ns, before the second
    assert glitch.settled_edge(edges[:8], changes, 3 * PERIOD) == pytest.approx(edges[4])
    with pytest.raises(glitch.GlitchError):
        glitch.settled_edge(edges[:6], [0.9e-9, 1.6e-9], 3 * PERIOD)
    assert glitch.clock_phase(edges[5] + PERIOD / 3, edges) == pytest.approx(1 / 3)
    assert glitch.clock_phase(edges[5] - 1e-12, edges) == pytest.approx(1 - 1e-12 / PERIOD)
    with pytest.raises(glitch.GlitchError):
        glitch.clock_phase(0.5e-9, edges)
    with pytest.raises(glitch.GlitchError, match="stopped"):
        glitch.clock_phase(edges[-1] + 3 * PERIOD, edges)


def stopped_waves(rises=()):
    time = np.arange(0.0, 2.6e-9, 2e-12)
    nodes, _ = glitch.stopped_state(0.7)
    waves = {node: np.full_like(time, 0.35) for node in nodes}
    waves["dclk"] = square(time, list(rises), PERIOD) if rises else np.full_like(time, 0.2)
    return time, waves, nodes


def test_stopped_state_sets_both_mixers_of_both_pis():
    nodes, lines = glitch.stopped_state(0.7)
    assert len(nodes) == 16 and "xepi.xsecond.portq_b" in nodes
    assert lines == [".ic " + " ".join(f"v({node})=0.35" for node in nodes)]


def test_stopped_edges_count_clk_d_edges_over_the_watch():
    print("stopped: clk_d edges counted over the watch, a node off mid-rail at the start or a short run fails")
    time, waves, nodes = stopped_waves([0.8e-9])
    assert glitch.stopped_edges(time, waves, nodes, 0.35) == 1
    time, waves, nodes = stopped_waves([0.8e-9, 1.05e-9, 3.0e-9])
    assert glitch.stopped_edges(time, waves, nodes, 0.35) == 2
    time, waves, nodes = stopped_waves()
    assert glitch.stopped_edges(time, waves, nodes, 0.35) == 0
    waves[nodes[3]][0] = 0.0
    with pytest.raises(glitch.GlitchError, match="starts at"):
        glitch.stopped_edges(time, waves, nodes, 0.35)
    time, waves, nodes = stopped_waves()
    with pytest.raises(glitch.GlitchError, match="ends"):
        glitch.stopped_edges(time[:500], {name: wave[:500] for name, wave in waves.items()}, nodes, 0.35)


def test_stopped_restart_from_the_clock_start():
    print("stopped: clocks running 3.3 ns and codes 3.6 ns after the clocks start give 1.8 words")
    time, waves = restart_waves()
    assert glitch.stopped_restart_words(time, waves, 0.35, 40, start=10e-9) == pytest.approx(
        3.6e-9 / glitch.WORD, abs=0.01)
    time, waves = restart_waves(load=12.0e-9)
    assert glitch.stopped_restart_words(time, waves, 0.35, 40, start=10e-9) == pytest.approx(
        3.3e-9 / glitch.WORD, abs=0.01)
    with pytest.raises(glitch.GlitchError, match="instead of 41"):
        glitch.stopped_restart_words(time, waves, 0.35, 41, start=10e-9)
    with pytest.raises(glitch.GlitchError, match="short of"):
        glitch.stopped_restart_words(time, waves, 0.35, 40, start=20e-9)


def test_clear_windows_run_from_each_release_to_the_next_assertion():
    time = np.arange(0.0, 20e-9, 5e-12)
    rst = np.where((time < 0.3e-9) | ((time >= 4e-9) & (time < 5e-9)) | ((time >= 12e-9) & (time < 13e-9)), 0.0, 0.7)
    windows = glitch.clear_windows(time, {"rst_n": rst}, 0.35)
    assert [(round(a * 1e9, 2), round(b * 1e9, 2)) for a, b in windows] == [(0.3, 4.0), (5.0, 12.0), (13.0, 20.0)]


def test_glitch_bench_clocks_the_real_divider_from_both_pis():
    print("the divider takes clk_d and clk_e from the two PIs, and no stand-in inverter doubles it")
    lines = glitch.register_and_pis()
    divider = next(line for line in lines if line.startswith("Xdiv "))
    assert divider.split()[1:3] == ["dclk", "eclk"]
    assert not any(line.startswith("Cw_div_") for line in lines)


def test_glitch_decks_drive_behavioural_quadrant_clocks():
    print("every glitch deck takes its four quadrant clocks from B sources, with no PULSE breakpoints")
    text = glitch.glitch_deck(["* body"], 2e-9, ["v(dclk)"], "glitch.dat", 1, "4p")
    for name in ("ck0", "ck90", "ck180", "ck270"):
        assert f"B{name} {name}_drive 0 v=" in text
        assert f"V{name} " not in text
    assert "tran 4p 2e-09 uic" in text
