"""Demultiplexer bench measurements"""

from types import SimpleNamespace

import numpy as np
import pytest

from rowlock import demux, spice, tx


def prbs(count):
    return np.array(tx.prbs7(count), dtype=int)


def words_from(bits, base, count):
    return np.asarray(bits[base:base + 8 * count]).reshape(count, 8)


def test_align_finds_offset():
    bits = prbs(200)
    base, errors = demux.align(words_from(bits, 13, 12), bits)
    assert (base, errors) == (13, 0)


def test_align_counts_single_error():
    bits = prbs(200)
    words = words_from(bits, 21, 12).copy()
    words[5, 3] ^= 1
    assert demux.align(words, bits) == (21, 1)


def test_swapped_bit_order_fails():
    bits = prbs(200)
    words = words_from(bits, 13, 12)[:, ::-1]
    _, errors = demux.align(words, bits)
    assert errors > 10


def test_swapped_pair_fails():
    bits = prbs(200)
    words = words_from(bits, 13, 12)[:, [1, 0, 2, 3, 4, 5, 6, 7]]
    _, errors = demux.align(words, bits)
    assert errors > 5


def test_undecided_level_is_an_error():
    bits = prbs(200)
    words = words_from(bits, 8, 10).copy()
    words[2, 6] = -1
    assert demux.align(words, bits) == (8, 1)


@pytest.mark.parametrize("words", [np.zeros((4, 7), dtype=int), np.full((4, 8), 2), np.zeros((0, 8), dtype=int)])
def test_garbled_words_fail(words):
    with pytest.raises(ValueError):
        demux.align(words, prbs(100))


def test_too_few_bits_fail():
    with pytest.raises(ValueError):
        demux.align(np.zeros((20, 8), dtype=int), prbs(100))


def test_fixed_alignment_outside_bits_fails():
    with pytest.raises(ValueError):
        demux.word_errors(np.zeros((4, 8), dtype=int), prbs(40), 20)


def test_crossings_direction_and_time():
    time = np.linspace(0.1e-9, 0.9e-9, 801)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * 2e9 * time)
    rising = demux.crossings(time, wave, 0.35, rising=True)
    falling = demux.crossings(time, wave, 0.35, rising=False)
    assert np.allclose(rising, [500e-12], atol=1e-13)
    assert np.allclose(falling, [250e-12, 750e-12], atol=1e-13)


def test_crossings_garbled_fail():
    with pytest.raises(ValueError):
        demux.crossings(np.arange(5.0), np.arange(4.0), 1.0)
    with pytest.raises(ValueError):
        demux.crossings(np.arange(3.0), np.array([0.0, np.nan, 1.0]), 0.5)


def test_read_words_levels():
    time = np.array([0.0, 1e-9, 2e-9])
    high, low, middle = np.full(3, 0.7), np.zeros(3), np.full(3, 0.35)
    outputs = [high, low, middle, high, low, low, high, high]
    words = demux.read_words(time, outputs, np.array([0.5e-9]), 0.7)
    assert words.tolist() == [[1, 0, -1, 1, 0, 0, 1, 1]]


def test_read_words_missing_output_fails():
    time = np.array([0.0, 1e-9])
    with pytest.raises(ValueError):
        demux.read_words(time, [np.zeros(2)] * 7, np.array([0.5e-9]), 0.7)


def test_window_edge_both_sides():
    delays = np.array([-40, -30, -20, -10, 0, 10]) * 1e-12
    passed = [False, False, True, True, True, True]
    assert demux.window_edge(delays, passed, failing_below=True) == pytest.approx(-20e-12)
    late = np.array([150, 170, 190, 210, 230]) * 1e-12
    assert demux.window_edge(late, [True, True, True, False, False], failing_below=False) == pytest.approx(190e-12)
    assert demux.window_edge(late[::-1], [False, False, True, True, True], failing_below=False) == pytest.approx(190e-12)


def test_window_edge_without_failure_is_none():
    assert demux.window_edge(np.array([1.0, 2.0]), [True, True], failing_below=True) is None


def test_capture_slack_known_answer():
    time = np.arange(0, 4e-9, 1e-12)
    clock = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 1e9 * time + 0.1))
    data = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 0.5e9 * (time - 300e-12) + 0.05))
    setup, hold = demux.capture_slack(time, data, clock, 0.7, (True,))
    assert setup == pytest.approx(700e-12, abs=20e-12)
    assert hold == pytest.approx(300e-12, abs=20e-12)
    setup, hold = demux.capture_slack(time, data, clock, 0.7, (False,))
    assert setup == pytest.approx(200e-12, abs=20e-12)
    assert hold == pytest.approx(800e-12, abs=20e-12)


def test_capture_slack_without_changes_fails():
    time = np.arange(0, 2e-9, 1e-12)
    clock = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 1e9 * time + 0.1))
    with pytest.raises(ValueError):
        demux.capture_slack(time, np.zeros_like(time), clock, 0.7, (True,))


def ramp_current(time, start, charge, edge=25e-12):
    """Current of a capacitor charged by a linear ramp: charge spread over the edge"""
    return np.where((time >= start) & (time < start + edge), charge / edge, 0.0)


def test_edge_charge_known_answer():
    time = np.arange(0, 1e-9, 0.5e-12)
    current = ramp_current(time, 300e-12, 0.7e-15)
    assert demux.edge_charge(time, current, 280e-12, 500e-12) == pytest.approx(0.7e-15, rel=0.01)
    assert demux.edge_charge(time, current, 400e-12, 500e-12) == pytest.approx(0.0, abs=1e-20)


def test_pin_charges_both_edges():
    time = np.arange(0, 2e-9, 0.5e-12)
    current = ramp_current(time, 300e-12, 0.7e-15) - ramp_current(time, 1300e-12, 0.4e-15)
    edges = [(300e-12, True, "clk_high"), (1300e-12, False, "clk_high")]
    charges = demux.pin_charges(time, current, edges, 200e-12)
    assert charges["clk_high_rise"] == pytest.approx(0.7e-15, rel=0.01)
    assert charges["clk_high_fall"] == pytest.approx(0.4e-15, rel=0.01)


def test_pin_charges_swapped_edge_fails():
    time = np.arange(0, 2e-9, 0.5e-12)
    current = ramp_current(time, 300e-12, 0.7e-15) - ramp_current(time, 1300e-12, 0.4e-15)
    with pytest.raises(ValueError):
        demux.pin_charges(time, current, [(300e-12, False, ""), (1300e-12, True, "")], 200e-12)


def test_pin_charges_reversed_current_fails():
    time = np.arange(0, 2e-9, 0.5e-12)
    current = ramp_current(time, 300e-12, 0.7e-15)
    with pytest.raises(ValueError):
        demux.pin_charges(time, -current, [(300e-12, True, "")], 200e-12)


@pytest.mark.parametrize("time, current", [(np.zeros(0), np.zeros(0)),
                                           (np.arange(4.0), np.array([0.0, np.nan, 0.0, 0.0])),
                                           (np.arange(4.0), np.zeros(3))])
def test_edge_charge_garbled_fails(time, current):
    with pytest.raises(ValueError):
        demux.edge_charge(time, current, 0.5, 2.5)


def test_edge_charge_window_outside_run_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        demux.edge_charge(time, np.zeros_like(time), 900e-12, 1.1e-9)


def test_pin_charges_without_edges_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        demux.pin_charges(time, np.zeros_like(time), [], 200e-12)


def test_worst_mismatch_either_order():
    reference = {"d_rise": 1.0e-15, "clk_rise": 2.0e-15}
    assert demux.worst_mismatch(reference, {"d_rise": 1.05e-15, "clk_rise": 1.6e-15}) == \
        ("clk_rise", pytest.approx(-0.2))
    assert demux.worst_mismatch(reference, {"d_rise": 1.3e-15, "clk_rise": 2.1e-15}) == \
        ("d_rise", pytest.approx(0.3))


def test_worst_mismatch_missing_or_bad_charge_fails():
    with pytest.raises(ValueError):
        demux.worst_mismatch({"d_rise": 1e-15, "clk_rise": 2e-15}, {"d_rise": 1e-15})
    with pytest.raises(ValueError):
        demux.worst_mismatch({"d_rise": 0.0}, {"d_rise": 1e-15})
    with pytest.raises(ValueError):
        demux.worst_mismatch({}, {})


def test_pins_deck_drives_both_flops_alike():
    body, columns = demux.pins_deck(0.7, "* kit", "* stand-in")
    lines = body.splitlines()
    kit = [line.split(None, 3)[3] for line in lines if line.startswith(("Vd_kit", "Vclk_kit"))]
    pins = [line.split(None, 3)[3] for line in lines if line.startswith(("Vd_pins", "Vclk_pins"))]
    assert kit == pins and len(kit) == 2
    assert columns[:4] == ["vd_kit", "vclk_kit", "vd_pins", "vclk_pins"]


def test_missing_stand_in_fails(tmp_path):
    context = SimpleNamespace(corner="tt", vdd=0.7, workdir=tmp_path)
    with pytest.raises(spice.SpiceError):
        demux.pin_loads(context, tmp_path / "missing.sp")


def test_clock_edges_alternate_after_warm_up():
    edges = demux.clock_edges(1.4e-9, 4.0e-9)
    assert [start for start, _, _ in edges] == pytest.approx([1.5e-9, 2.0e-9, 2.5e-9, 3.0e-9, 3.5e-9])
    assert [rising for _, rising, _ in edges] == [True, False, True, False, True]


def test_slot_order_names_d1_first():
    print("bit 0 of a word comes from s1, the clk_db slicer")
    assert demux.WORD_LANES == ("s1", "s0") * 4


@pytest.mark.parametrize("base, errors", [(11, 0), (13, 0), (10, 8), (0, 8)])
def test_slot_errors_follow_the_alignment(base, errors):
    print(f"words aligned at bit {base} of a stream whose even bits drive s0")
    assert demux.slot_errors(base) == errors


def test_slot_errors_in_the_other_order():
    print("an order that names s0 first passes only at an even alignment")
    assert demux.slot_errors(10, ("s0", "s1") * 4) == 0
    assert demux.slot_errors(11, ("s0", "s1") * 4) == 8


@pytest.mark.parametrize("base", [-1, 2.0, True, "11"])
def test_slot_errors_garbled_alignment_fails(base):
    with pytest.raises(ValueError):
        demux.slot_errors(base)


def test_slot_errors_garbled_lanes_fail():
    with pytest.raises(ValueError):
        demux.slot_errors(11, ("s1", "s0", "s2") + ("s0",) * 5)
    with pytest.raises(ValueError):
        demux.slot_errors(11, ("s1", "s0"))


def lagged_words(lag, base=11, words=6):
    """clk edges every 250 ps and the clk_1g edges of words that come out lag edges after their newest s0 bit"""
    clock = 0.2e-9 + 250e-12 * np.arange(60)
    newest = [(base + 8 * word + 7) // 2 for word in range(words)]
    return clock, clock[np.array(newest) + lag] + 60e-12


@pytest.mark.parametrize("lag", [1, 2, 5])
def test_word_lag_counts_clock_edges(lag):
    print(f"words out {lag} clk edges after their newest s0 bit")
    clock, word_edges = lagged_words(lag)
    assert demux.word_lag(clock, word_edges, 11) == lag


def test_word_lag_fails_on_unequal_lags_or_a_wrong_order():
    print("one word a period late, then words that carry s0 first")
    clock, word_edges = lagged_words(2)
    late = word_edges.copy()
    late[3] += 250e-12
    with pytest.raises(ValueError, match="not one count"):
        demux.word_lag(clock, late, 11)
    with pytest.raises(ValueError, match="named slots"):
        demux.word_lag(clock, word_edges, 10)
    with pytest.raises(ValueError, match="past the"):
        demux.word_lag(clock[:10], word_edges, 11)


def pulse_fields(text):
    """v1, v2, delay, rise, fall, width and period of a pulse source, in volts and ps"""
    fields = text[text.index("(") + 1:text.index(")")].split()
    return fields[:2] + [float(field.rstrip("p")) for field in fields[2:]]


@pytest.mark.parametrize("duty", [0.5, 0.57, 0.43])
def test_clock_pulses_keep_rising_edges_half_a_period_apart(duty):
    print(f"clk and clkb at {duty:.0%} duty")
    pulses = demux.clock_pulses(duty)
    clk, clkb = pulse_fields(pulses["clk"]), pulse_fields(pulses["clkb"])
    period = demux.PERIOD * 1e12
    edge = demux.EDGE * 1e12
    assert clk[:2] == ["0", "{vdd}"] and clkb[:2] == ["{vdd}", "0"]
    clk_rise = clk[2] + edge / 2
    clk_high = clk[5] + edge
    clkb_fall = clkb[2] + edge / 2
    clkb_rise = clkb_fall + clkb[5] + edge
    assert clk_high == pytest.approx(duty * period)
    assert (clkb_rise - clk_rise) % period == pytest.approx(period / 2)
    assert (clkb_fall - clkb_rise) % period == pytest.approx(duty * period)


def test_clock_pulses_at_half_duty_are_complements():
    pulses = demux.clock_pulses(0.5)
    assert pulse_fields(pulses["clk"])[2:] == pulse_fields(pulses["clkb"])[2:]


@pytest.mark.parametrize("duty", [0.2, 0.8])
def test_clock_pulses_outside_their_range_fail(duty):
    with pytest.raises(ValueError):
        demux.clock_pulses(duty)


def test_shortened_period_known_answer():
    print("a 16 ps shortening leaves a 234 ps clk period")
    assert demux.shortened_period(16e-12) == pytest.approx(234e-12, abs=1e-16)
    assert demux.shortened_period(0.0) == demux.PERIOD


@pytest.mark.parametrize("shortening", [-1e-12, demux.MAX_SHORTENING + 1e-12, 250e-12, float("nan"), float("inf")])
def test_garbled_shortening_fails(shortening):
    print(f"a period shortening of {shortening * 1e12} ps")
    with pytest.raises(ValueError):
        demux.shortened_period(shortening)
    with pytest.raises(ValueError):
        demux.clock_pulses(0.5, shortening)
    with pytest.raises(ValueError):
        demux.deck(0.63, prbs(64), demux.NOMINAL, 10e-12, 30e-12, 2e-9, "* load", 0.5, shortening)


def test_garbled_shortening_stops_the_bench_before_it_runs():
    print("the bench refuses --short-period-ps -16 and 100")
    for value in ("-16", "100"):
        with pytest.raises(SystemExit):
            demux.main(["--corner", "ss", "--short-period-ps", value])


@pytest.mark.parametrize("duty", [0.5, 0.57])
def test_clock_pulses_with_a_short_period(duty):
    print(f"clk and clkb at {duty:.0%} duty, each period 16 ps short")
    clk, clkb = (pulse_fields(text) for text in demux.clock_pulses(duty, 16e-12).values())
    edge = demux.EDGE * 1e12
    assert clk[6] == pytest.approx(234.0) and clkb[6] == pytest.approx(234.0)
    clk_rise = clk[2] + edge / 2
    clkb_fall = clkb[2] + edge / 2
    clkb_rise = clkb_fall + clkb[5] + edge
    assert clk[5] + edge == pytest.approx(duty * 234.0)
    assert (clkb_rise - clk_rise) % 234.0 == pytest.approx(117.0)
    assert (clkb_fall - clkb_rise) % 234.0 == pytest.approx(duty * 234.0)


def test_settle_times_follow_the_period():
    print("three bits 10 ps after clock edges 234 ps apart")
    times = demux.settle_times(3, 10e-12, 100e-12, 234e-12)
    assert times == pytest.approx(np.array([110e-12, 344e-12, 578e-12]), abs=1e-16)
    assert demux.settle_times(2, 10e-12, 100e-12) == pytest.approx(np.array([110e-12, 360e-12]), abs=1e-16)


def pwl_switches(body, source):
    """Midpoints of the ramps of one PWL source in a deck, in ps"""
    line = next(line for line in body.splitlines() if line.startswith(source + " "))
    values = [float(field.rstrip("p")) for field in line[line.index("(") + 1:line.index(")")].split()]
    starts = values[2::4]
    ends = values[4::4]
    return np.array([(start + end) / 2 for start, end in zip(starts, ends)])


def test_deck_drives_the_slicers_on_the_short_clock():
    print("s0 and s1 switch once a 234 ps period, s1 half a period after s0")
    bits = np.tile([0, 0, 1, 1], 16)
    body, _ = demux.deck(0.63, bits, {"data": 45e-12, "edge": 142.5e-12}, 10e-12, 30e-12, 4e-9, "* load",
                         0.5, 16e-12)
    s0 = pwl_switches(body, "Vdata_s0")
    s1 = pwl_switches(body, "Vdata_s1")
    assert len(s0) == 31 and len(s1) == 31
    assert np.diff(s0) == pytest.approx(np.full(30, 234.0), abs=1e-3)
    assert s0[0] == pytest.approx(200 + 30 - 10 + 234 + 45, abs=1e-3)
    assert s1 - s0 == pytest.approx(np.full(31, 117.0), abs=1e-3)
    edge = pwl_switches(body, "Vedge_s0")
    assert edge - s0 == pytest.approx(np.full(31, 97.5), abs=1e-3)
    assert "234.000p)" in next(line for line in body.splitlines() if line.startswith("Vclk_source"))


@pytest.mark.parametrize("duty, shortening", [(0.5, 0.0), (0.57, 0.0), (0.5, 16e-12)])
def test_edge_clock_rises_a_quarter_period_after_clk(duty, shortening):
    print(f"clk_e at {duty:.0%} duty, each period {shortening * 1e12:.0f} ps short")
    clk = pulse_fields(demux.clock_pulses(duty, shortening)["clk"])
    edge_clock = pulse_fields(demux.edge_clock_pulse(duty, shortening))
    period = demux.shortened_period(shortening) * 1e12
    assert edge_clock[:2] == ["0", "{vdd}"]
    assert edge_clock[6] == pytest.approx(period)
    assert edge_clock[2] - clk[2] == pytest.approx(period / 4)
    assert edge_clock[5] == pytest.approx(clk[5])


@pytest.mark.parametrize("duty", [0.2, 0.8])
def test_edge_clock_outside_its_range_fails(duty):
    with pytest.raises(ValueError):
        demux.edge_clock_pulse(duty)


def test_bench_drives_the_divider_edge_clock_from_its_own_source():
    print("the divider's clk_e pin takes a buffered source of its own, not clk or clkb")
    text, _ = demux.deck(0.63, prbs(64), demux.NOMINAL, 10e-12, 30e-12, 2e-9, "* load")
    divider = next(line for line in text.splitlines() if line.startswith("Xclkdiv "))
    assert divider.split()[1:3] == ["clk", "clk_e"]
    assert any(line.startswith("Vclk_e_source clk_e_source 0 pulse(") for line in text.splitlines())
