"""Slicer measurement tests"""

import math
import re

import numpy as np
import pytest

from rowlock import slicer


# Bracket

@pytest.mark.parametrize("values, decisions, expected", [
    ([0.0, 6.0, 3.0, 4.5, 3.75], [0, 1, 0, 1, 1], 3.375),
    ([3.75, 4.5, 3.0, 6.0, 0.0], [1, 1, 0, 1, 0], 3.375),
    ([0.0, -6.0, -3.0, -4.5], [1, 0, 1, 0], -3.75),
    ([-20.0, 20.0], [0, 1], 0.0),
])
def test_bracket_takes_the_midpoint_in_any_order(values, decisions, expected):
    print(f"tested {values} gave {decisions}")
    assert slicer.bracket(values, decisions) == pytest.approx(expected)


def test_bracket_catches_a_swapped_sign():
    values = [0.0, 6.0, 3.0, 4.5, 3.75]
    assert slicer.bracket(values, [0, 1, 0, 1, 1]) > 0
    assert slicer.bracket([-value for value in values], [1, 0, 1, 0, 0]) < 0


@pytest.mark.parametrize("values, decisions", [
    ([0.0, 6.0, 3.0], [0, 0, 0]),
    ([0.0, 6.0, 3.0], [1, 1, 1]),
    ([0.0, 6.0, 3.0], [1, 0, 0]),
    ([0.0, 6.0, 3.0], [0, 1, 1, 1]),
    ([0.0, float("nan"), 3.0], [0, 1, 1]),
    ([0.0, 6.0, 3.0], [0, 2, 1]),
    ([], []),
])
def test_bracket_rejects_garbled_input(values, decisions):
    print(f"tested {values} gave {decisions}")
    with pytest.raises(ValueError):
        slicer.bracket(values, decisions)


# Searches

def test_search_steps_halve_down_to_the_resolution():
    assert slicer.search_steps(12.0, 0.5) == pytest.approx([6.0, 3.0, 1.5, 0.75, 0.375])
    assert slicer.search_steps(128.0, 0.25)[-1] == pytest.approx(0.25)
    assert len(slicer.search_steps(128.0, 0.25)) == 9
    assert slicer.search_steps(40e-12, 1e-12)[-1] == pytest.approx(0.625e-12)


@pytest.mark.parametrize("window, resolution", [(12.0, 0.0), (12.0, -1.0), (0.5, 1.0), (float("nan"), 0.5)])
def test_search_steps_reject_bad_windows(window, resolution):
    with pytest.raises(ValueError):
        slicer.search_steps(window, resolution)


def evaluate(expression, **nodes):
    """Value of a behavioural source expression at given node voltages"""
    text = expression
    for node, value in nodes.items():
        text = text.replace(f"v({node})", f"({value!r})")
    return eval(text, {"min": min, "max": max, "cos": math.cos, "floor": math.floor})


@pytest.mark.parametrize("code", slicer.CODES)
def test_code_trims_drive_the_twos_complement_bits(code):
    trims = slicer.code_trims(0, [(0.0, 1)])
    for nudge in (0.0, 0.08, -0.08):
        levels = tuple(evaluate(trims[pin], code_s0=code + nudge, vdd=1.0)
                       for pin in ("trim3", "trim2", "trim1", "trim0"))
        assert levels == pytest.approx(slicer.code_bits(code))


def test_code_trims_hold_the_end_codes_beyond_the_range():
    trims = slicer.code_trims(0, [(0.0, 1)])
    levels = tuple(evaluate(trims[pin], code_s0=9.0, vdd=1.0) for pin in ("trim3", "trim2", "trim1", "trim0"))
    assert levels == pytest.approx(slicer.code_bits(7))
    levels = tuple(evaluate(trims[pin], code_s0=-9.0, vdd=1.0) for pin in ("trim3", "trim2", "trim1", "trim0"))
    assert levels == pytest.approx(slicer.code_bits(-8))


def test_step_wave_rises_at_its_delay_and_holds():
    print("a 40 mV step from 0 at 10 ps plus 3 ps of accumulated delay")
    expression = slicer.step_wave(0, 0.0, 40.0, 10e-12)
    step = slicer.cycle_reference(2) + 13e-12
    def at(time):
        return evaluate(expression.replace("time", f"({time!r})"), delay_s0=3e-3)
    assert at(step - 6e-12) == pytest.approx(-0.04)
    assert at(step) == pytest.approx(0.0, abs=1e-12)
    assert at(step + 6e-12) == pytest.approx(0.04)
    assert at(step + 99e-12) == pytest.approx(0.04)
    assert at(step + 111e-12) == pytest.approx(-0.04)
    assert at(step + 240e-12) == pytest.approx(-0.04)


# Trim ladder

def test_code_bits_twos_complement():
    assert slicer.code_bits(-8) == (1, 0, 0, 0)
    assert slicer.code_bits(-1) == (1, 1, 1, 1)
    assert slicer.code_bits(0) == (0, 0, 0, 0)
    assert slicer.code_bits(7) == (0, 1, 1, 1)
    with pytest.raises(ValueError):
        slicer.code_bits(8)


def test_trim_figures_lsb_and_ends():
    ladder = {code: 4.0 - 10.0 * code for code in slicer.CODES}
    figures = slicer.trim_figures(ladder)
    assert figures["trim_lsb_mv"] == pytest.approx(10.0)
    assert figures["offset_code_plus7_mv"] == pytest.approx(-66.0)
    assert figures["offset_code_minus8_mv"] == pytest.approx(84.0)
    assert figures["trim_monotonic"] == 1


def test_trim_figures_catch_reversed_and_missing_codes():
    reversed_ladder = {code: 10.0 * code for code in slicer.CODES}
    figures = slicer.trim_figures(reversed_ladder)
    assert figures["trim_lsb_mv"] == pytest.approx(-10.0)
    assert figures["trim_monotonic"] == 0
    with pytest.raises(ValueError):
        slicer.trim_figures({code: 0.0 for code in range(-8, 7)})


def test_trim_figures_of_the_end_codes_alone():
    ladder = {-8: 84.0, 0: 4.0, 7: -66.0}
    figures = slicer.trim_figures(ladder, codes=[-8, 0, 7])
    assert figures["trim_lsb_mv"] == pytest.approx(10.0)
    assert figures["offset_code_minus8_mv"] == pytest.approx(84.0)
    assert "trim_monotonic" not in figures
    with pytest.raises(ValueError):
        slicer.trim_figures({-8: 84.0, 0: 4.0}, codes=[-8, 0])


# Calibration rule and residual

def first_code_with_one(offset_mv, lsb_mv, half_mv):
    # Calibration runs at 0 V with the half step asserted
    for code in slicer.CODES:
        if offset_mv - lsb_mv * code - half_mv < 0:
            return code
    return None


def searched_codes(offset_mv, lsb_mv, half_mv):
    """Codes that the calibration search tests, and the decisions they give"""
    position, codes, decisions = 0, [], []
    for step in slicer.CODE_STEPS + (None,):
        code = max(slicer.CODES[0], min(slicer.CODES[-1], position))
        decision = int(offset_mv - lsb_mv * code - half_mv < 0)
        codes.append(code)
        decisions.append(decision)
        if step is not None:
            position += -step if decision else step
    return codes, decisions


@pytest.mark.parametrize("offset_mv", [23.0, -23.0, 0.0, 4.9, 5.1, -71.0, -76.0, 74.0, 81.0])
def test_calibration_search_keeps_the_sweep_code(offset_mv):
    lsb, half = 10.0, 5.0
    codes, decisions = searched_codes(offset_mv, lsb, half)
    print(f"offset {offset_mv} mV: codes {codes}, decisions {decisions}")
    assert slicer.calibration_code(codes, decisions) == first_code_with_one(offset_mv, lsb, half)


@pytest.mark.parametrize("offset_mv, expected", [(23.0, 2), (-23.0, -2), (0.0, 0), (4.9, 0), (5.1, 1)])
def test_calibration_code_first_one(offset_mv, expected):
    lsb = 10.0
    code = slicer.calibration_code(*searched_codes(offset_mv, lsb, lsb / 2))
    assert code == expected
    assert abs(offset_mv - lsb * code) <= lsb / 2


@pytest.mark.parametrize("offset_mv", [23.0, -23.0, 4.9, -71.0])
def test_offset_at_code0_undoes_the_kept_code(offset_mv):
    lsb = 10.0
    code = slicer.calibration_code(*searched_codes(offset_mv, lsb, lsb / 2))
    residual = offset_mv - lsb * code
    assert slicer.offset_at_code0(code, residual, lsb) == pytest.approx(offset_mv)


def test_offset_at_code0_hand_worked():
    assert slicer.offset_at_code0(2, -3.56, 10.23) == pytest.approx(16.90)
    assert slicer.offset_at_code0(-3, -2.12, 10.23) == pytest.approx(-32.81)


@pytest.mark.parametrize("code, residual, lsb", [(8, 0.0, 10.0), (1.5, 0.0, 10.0), (1, float("nan"), 10.0),
                                                 (1, 0.0, 0.0), (1, 0.0, -10.0), (1, None, 10.0)])
def test_offset_at_code0_rejects_garbage(code, residual, lsb):
    with pytest.raises(ValueError):
        slicer.offset_at_code0(code, residual, lsb)


def test_calibration_code_out_of_range():
    assert slicer.calibration_code([0, 4, 6, 7, 7], [0] * 5) is None
    assert slicer.calibration_code([0, -4, -6, -7, -8], [1] * 5) == -8


@pytest.mark.parametrize("codes, decisions, expected", [
    ([0, 4, 2, 1, 0], [0, 1, 1, 1, 1], 0),
    ([0, 4, 2, 1, 0], [1, 1, 1, 1, 0], 1),
    ([0, -4, -2, -1, 0], [1, 0, 0, 0, 1], 0),
    ([0, -4, -2, -3, -2], [1, 0, 1, 0, 0], -1),
])
def test_calibration_code_counts_the_last_decision_of_a_code(codes, decisions, expected):
    print(f"codes {codes}, decisions {decisions}")
    assert slicer.calibration_code(codes, decisions) == expected


@pytest.mark.parametrize("codes, decisions", [
    ([0, 4, 2, 3, 2], [0, 1, 1, 0, 1]),
    ([0, 4, 2, 3, 2], [0, 1, 1, 0, 0]),
    ([0, -4, -2, -1, -2], [1, 0, 1, 0, 0]),
    ([0, 4, 2, 4, 2], [0, 1, 0, 0, 1]),
    ([0, 4, 2], [0, 1, 1]),
    ([0, -4, -6], [1, 1, 1]),
    ([0, 4, 6], [0, 0, 0]),
    ([0, 4, 2, 1], [0, 1, 1]),
    ([0, 4, 2, 1], [0, 1, 1, None]),
    ([0, 8], [0, 1]),
    ([], []),
])
def test_calibration_code_rejects_garbled_searches(codes, decisions):
    print(f"codes {codes}, decisions {decisions}")
    with pytest.raises(ValueError):
        slicer.calibration_code(codes, decisions)


@pytest.mark.parametrize("values, expected", [
    ([3.0, -7.0, 5.0], -7.0),
    ([5.0, 3.0, -7.0], -7.0),
    ([7.0, -3.0], 7.0),
    ([-3.0, 7.0], 7.0),
])
def test_worst_abs_either_order(values, expected):
    assert slicer.worst_abs(values) == expected


def test_worst_abs_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        slicer.worst_abs([])
    with pytest.raises(ValueError):
        slicer.worst_abs([1.0, float("nan")])


# Noise estimate

def test_noise_estimate_hand_worked():
    # kT = 4.1419e-21 J at 300 K; 4kT/(gm T) = 1.6568e-6 V^2 and 2kT C/(gm T)^2 = 1.6568e-7 V^2
    rms = slicer.noise_estimate(1e-3, 2e-15, 10e-12, 26.85)
    assert rms == pytest.approx(1.34998e-3, rel=1e-4)


@pytest.mark.parametrize("gm, capacitance, time", [
    (0.0, 2e-15, 10e-12),
    (-1e-3, 2e-15, 10e-12),
    (1e-3, float("nan"), 10e-12),
    (1e-3, 2e-15, 0.0),
    (1e-3, 2e-15, float("inf")),
])
def test_noise_estimate_rejects_bad_input(gm, capacitance, time):
    with pytest.raises(ValueError):
        slicer.noise_estimate(gm, capacitance, time, 25.0)


# Waveform reading

def write_decisions(folder, time, clock, outp, outn):
    """decisions.dat as wrdata writes it, one time column before each vector"""
    np.savetxt(folder / "decisions.dat", np.column_stack([column for vector in (clock, outp, outn)
                                                          for column in (time, vector)]))


def test_read_decisions_from_waveform(tmp_path):
    vdd = 0.7
    time = np.arange(0.0, 2e-9, 1e-12)
    phase = np.mod(time - 100e-12, slicer.PERIOD)
    clock = np.where(phase < slicer.PERIOD / 2, vdd, 0.0)
    cycle = np.floor((time - 100e-12) / slicer.PERIOD).astype(int)
    outp = np.where((cycle % 2 == 0) & (time > 120e-12), vdd, 0.0)
    outn = vdd - outp
    write_decisions(tmp_path, time, clock, outp, outn)
    [(edges, decisions)] = slicer.read_decisions(tmp_path, 1, vdd)
    assert edges[0] == pytest.approx(100e-12, abs=1e-12)
    assert list(decisions[:4]) == [1, 0, 1, 0]


def test_read_decisions_rejects_undecided_output(tmp_path):
    vdd = 0.7
    time = np.arange(0.0, 1e-9, 1e-12)
    clock = np.where(np.mod(time - 100e-12, slicer.PERIOD) < slicer.PERIOD / 2, vdd, 0.0)
    middle = np.full_like(time, vdd / 2)
    np.savetxt(tmp_path / "decisions.dat", np.column_stack([time, clock, time, middle, time, middle]))
    with pytest.raises(slicer.SlicerError):
        slicer.read_decisions(tmp_path, 1, vdd)


def test_read_decisions_skips_the_power_up_edge(tmp_path):
    print("a clock that rises at power-up with the outputs undecided, then runs from the source's first edge")
    vdd = 0.7
    time = np.arange(0.0, 2e-9, 1e-12)
    phase = np.mod(time - 100e-12, slicer.PERIOD)
    clock = np.where(phase < slicer.PERIOD / 2, vdd, 0.0)
    clock[(time > 2e-12) & (time < 60e-12)] = vdd
    cycle = np.floor((time - 100e-12) / slicer.PERIOD).astype(int)
    outp = np.where(time < 100e-12, vdd / 2, np.where(cycle % 2 == 0, vdd, 0.0))
    outn = np.where(time < 100e-12, vdd / 2, vdd - outp)
    write_decisions(tmp_path, time, clock, outp, outn)
    [(edges, decisions)] = slicer.read_decisions(tmp_path, 1, vdd)
    assert edges[0] == pytest.approx(100e-12, abs=1e-12)
    assert list(decisions[:4]) == [1, 0, 1, 0]

    # An undecided output after the first real edge still fails
    outp[(time > 150e-12) & (time < 600e-12)] = vdd / 2
    outn[(time > 150e-12) & (time < 600e-12)] = vdd / 2
    write_decisions(tmp_path, time, clock, outp, outn)
    with pytest.raises(slicer.SlicerError, match="undecided at edge 99.5 ps"):
        slicer.read_decisions(tmp_path, 1, vdd)


# Mismatch seeds

class FakeContext:
    def __init__(self, header, workdir):
        self.header = header
        self.workdir = workdir


def test_seeded_context_replaces_header_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models\n.option seed=1\n.temp 25\n")
    seeded = slicer.seeded_context(FakeContext(header, tmp_path), 7)
    text = seeded.header.read_text()
    assert ".option seed=7" in text
    assert "seed=1" not in text
    assert header.read_text().count("seed=1") == 1


def test_seeded_context_rejects_two_seeds(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.option seed=2\n")
    with pytest.raises(slicer.SlicerError):
        slicer.seeded_context(FakeContext(header, tmp_path), 3)


# Residual over mismatch samples

@pytest.mark.parametrize("residuals", [[3.0, -6.5, 5.0], [5.0, 3.0, -6.5], [-6.5, 5.0, 3.0]])
def test_residual_figures_take_the_worst_in_any_order(residuals):
    results = [(offset, 0, residual) for offset, residual in zip([13.0, -3.0, 5.0], residuals)]
    figures = slicer.residual_figures(results)
    assert figures["slicer_residual_mv"] == pytest.approx(6.5)
    assert figures["slicer_samples"] == 3
    assert figures["offset_mean_mv"] == pytest.approx(5.0)
    assert figures["offset_sigma_mv"] == pytest.approx(8.0)


def test_residual_figures_fail_when_the_seeds_draw_nothing():
    print("three samples with one offset")
    with pytest.raises(slicer.SlicerError, match="mismatch"):
        slicer.residual_figures([(5.5, 1, -4.7)] * 3)


@pytest.mark.parametrize("results", [[], [(5.5, 1, -4.7)], [(5.5, 1, -4.7), (3.0, 0, float("nan"))]])
def test_residual_figures_fail_on_missing_samples(results):
    with pytest.raises(slicer.SlicerError):
        slicer.residual_figures(results)


def test_counted_takes_the_tests_after_the_start():
    edges = np.array([slicer.cycle_reference(cycle) + 7e-12 for cycle in range(-2, 5)])
    decisions = np.array([1, 1, 0, 1, 0, 0, 1])
    kept, taken = slicer.counted(edges, decisions, 4, "five edges")
    assert kept[0] == pytest.approx(slicer.cycle_reference(0) + 7e-12)
    assert list(taken) == [0, 1, 0, 0]


@pytest.mark.parametrize("edges", [
    [slicer.cycle_reference(cycle) + 7e-12 for cycle in range(3)],
    [slicer.cycle_reference(cycle) + 7e-12 for cycle in (0, 1, 3, 4)],
    [slicer.cycle_reference(cycle) + 90e-12 for cycle in range(4)],
])
def test_counted_fails_on_missing_or_stray_edges(edges):
    print(f"edges {np.round(np.array(edges) * 1e12, 1)} ps for 4 tests")
    with pytest.raises(slicer.SlicerError):
        slicer.counted(np.array(edges), np.zeros(len(edges), dtype=int), 4, "stray")


# Searches run on an emulated slicer

PWL_LINE = re.compile(r"^V(\S+) \S+ 0 pwl\((.*)\)$", re.MULTILINE)


def pwl_points(text, vdd):
    numbers = [float(eval(token.strip("{}"), {"vdd": vdd})) for token in text.split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


class EmulatedRun:
    """Stands in for ngspice on a search deck: one ideal decision a clock edge

    decide(index, state) gives the decision of instance index from the
    accumulators, the trim code and trimh at the edge, and the step instant
    after the edge for a delay search.
    """

    def __init__(self, decide, vdd=0.7):
        self.decide = decide
        self.vdd = vdd
        self.bodies = []

    def __call__(self, context, name, body, **keywords):
        self.bodies.append(body)
        folder = context.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("emulated\n")
        stop = float(re.search(r"^tran \S+ (\S+) uic$", body, re.MULTILINE).group(1))
        count = len(re.findall(r"^Xs\d+ ", body, re.MULTILINE))
        searched = re.search(r"^wrdata searches\.dat (.*)$", body, re.MULTILINE)
        nodes = re.findall(r"v\((\S+?)\)", searched.group(1)) if searched else []
        waves = {match.group(1): pwl_points(match.group(2), self.vdd) for match in PWL_LINE.finditer(body)}
        time = np.arange(0.0, stop, 1e-12)
        edges = [slicer.cycle_reference(cycle) + 7e-12
                 for cycle in range(-2, int((stop - slicer.START) / slicer.PERIOD) + 1)]
        edges = [edge for edge in edges if edge < stop]
        values = {node: np.zeros_like(time) for node in nodes}
        clocks, outputs = [], []
        for index in range(count):
            clock = np.zeros_like(time)
            output = np.zeros_like(time)
            sign = -1.0
            accumulators = {node: 0.0 for node in nodes if node.endswith(f"_s{index}")}
            pending = list(edges)
            for point, now in enumerate(time):
                if pending and now >= pending[0]:
                    edge = pending.pop(0)
                    state = {node.split("_")[0]: value for node, value in accumulators.items()}
                    trimh = waves.get(f"trimh_s{index}")
                    state["trimh"] = int(np.interp(edge, *trimh) > self.vdd / 2) if trimh else 0
                    lower = waves.get(f"lower_s{index}")
                    state["lower"] = float(np.interp(edge, *lower)) if lower else 0.0
                    state["previous"] = int(sign > 0)
                    if "code" in state:
                        state["code"] = int(np.clip(np.round(state["code"] + state["lower"]), -8, 7))
                    else:
                        bits = [int(np.interp(edge, *waves[f"trim{bit}_s{index}"]) > self.vdd / 2)
                                for bit in (3, 2, 1, 0)]
                        state["code"] = (bits[0] * -8) + bits[1] * 4 + bits[2] * 2 + bits[3]
                    sign = 1.0 if self.decide(index, state, edge) else -1.0
                    output[(time >= edge + 40e-12)] = sign
                for node in accumulators:
                    gain = np.interp(now, *waves[f"{node}_gain"])
                    bias = np.interp(now, *waves[f"{node}_bias"])
                    accumulators[node] += (bias + gain * sign) * 1e-12 / slicer.WINDOW
                    values[node][point] = accumulators[node]
            phase = np.mod(time - edges[0], slicer.PERIOD)
            clock = np.where(phase < 0.5 * slicer.PERIOD, self.vdd, 0.0)
            clock[time < edges[0]] = 0.0
            clocks.append(clock)
            outputs.append(output)
        # Shift the clock by half a sample so that each rising crossing falls on its edge
        columns = []
        for clock, output in zip(clocks, outputs):
            shifted = np.interp(time + 0.5e-12 - np.mod(edges[0], 1e-12), time, clock)
            for wave in (shifted, self.vdd * (output > 0), self.vdd * (output < 0)):
                columns += [time, wave]
        np.savetxt(folder / "decisions.dat", np.column_stack(columns))
        if nodes:
            np.savetxt(folder / "searches.dat", np.column_stack([part for node in nodes
                                                                  for part in (time, values[node])]))
        return {}, folder


class SearchContext:
    def __init__(self, tmp_path):
        self.workdir = tmp_path
        self.header = tmp_path / "header.spice"
        self.header.write_text("* tt\n.option seed=1\n")
        self.vdd = 0.7
        self.corner = "tt"


@pytest.mark.parametrize("thresholds", [(81.9, -71.5), (-71.5, 81.9), (3.3, -3.3)])
def test_offsets_find_each_threshold(tmp_path, monkeypatch, thresholds):
    print(f"thresholds {thresholds} mV, searched from 0 by 128 mV")
    def decide(index, state, edge):
        return 1e3 * state["level"] > thresholds[index]
    run = EmulatedRun(decide)
    monkeypatch.setattr(slicer.spice, "run", run)
    cases = [(slicer.static_trims(-8, 0), 0.0, 128.0), (slicer.static_trims(7, 0), 0.0, 128.0)]
    found = slicer.offsets(SearchContext(tmp_path), "trim_ends", cases, step_mv=0.25)
    assert found == pytest.approx(list(thresholds), abs=0.125)


def test_offsets_search_around_each_centre(tmp_path, monkeypatch):
    def decide(index, state, edge):
        return 1e3 * state["level"] + (-6.0 if index == 0 else 20.0) > (-5.2 if index == 0 else 24.0)
    monkeypatch.setattr(slicer.spice, "run", EmulatedRun(decide))
    cases = [(slicer.static_trims(0, 1), -6.0, 16.0), (slicer.static_trims(0, 0), 20.0, 16.0)]
    found = slicer.offsets(SearchContext(tmp_path), "trim_ladder", cases, step_mv=0.25)
    assert found == pytest.approx([-5.2, 24.0], abs=0.125)


def test_offsets_fail_beyond_the_window(tmp_path, monkeypatch):
    monkeypatch.setattr(slicer.spice, "run", EmulatedRun(lambda index, state, edge: 1e3 * state["level"] > 140.0))
    with pytest.raises(slicer.SlicerError, match="outside"):
        slicer.offsets(SearchContext(tmp_path), "trim_ends", [(slicer.static_trims(-8, 0), 0.0, 128.0)],
                       step_mv=0.25)


def test_offsets_fail_on_missing_search_data(tmp_path, monkeypatch):
    run = EmulatedRun(lambda index, state, edge: 1e3 * state["level"] > 4.0)
    def without_searches(context, name, body, **keywords):
        result = run(context, name, body)
        (context.workdir / name / "searches.dat").unlink()
        return result
    monkeypatch.setattr(slicer.spice, "run", without_searches)
    with pytest.raises(slicer.spice.SpiceError):
        slicer.offsets(SearchContext(tmp_path), "trim_ends", [(slicer.static_trims(-8, 0), 0.0, 128.0)])


def ladder(offset_mv, lsb_mv=10.2, half_mv=5.1, lean_mv=0.0):
    """Decision of an ideal slicer with a trim ladder, which leans toward its last decision"""
    def decide(index, state, edge):
        threshold = offset_mv - lsb_mv * state["code"] - half_mv * state["trimh"]
        threshold -= lean_mv if state["previous"] else -lean_mv
        return 1e3 * state["level"] > threshold
    return decide


@pytest.mark.parametrize("offset_mv, code", [(5.22, 1), (4.9, 0), (-32.81, -3), (28.08, 3), (-78.0, -8), (72.0, 7)])
def test_calibrate_one_keeps_the_sweep_code_and_finds_the_residual(tmp_path, monkeypatch, offset_mv, code):
    print(f"offset {offset_mv} mV at code 0, LSB 10.2 mV, half step 5.1 mV")
    monkeypatch.setattr(slicer.spice, "run", EmulatedRun(ladder(offset_mv)))
    kept, residual = slicer.calibrate_one(SearchContext(tmp_path), 4)
    assert kept == code == first_code_with_one(offset_mv, 10.2, 5.1)
    assert residual == pytest.approx(offset_mv - 10.2 * code, abs=0.19)
    assert ".option seed=4" in (tmp_path / "header_seed4.spice").read_text()


@pytest.mark.parametrize("offset_mv", [5.22, 5.0, 15.32, -5.08, -4.98])
def test_calibrate_one_on_a_slicer_with_memory_stays_within_half_an_lsb(tmp_path, monkeypatch, offset_mv):
    print(f"offset {offset_mv} mV, 0.3 mV toward the last decision")
    monkeypatch.setattr(slicer.spice, "run", EmulatedRun(ladder(offset_mv, lean_mv=0.3)))
    kept, residual = slicer.calibrate_one(SearchContext(tmp_path), 4)
    assert abs(kept - first_code_with_one(offset_mv, 10.2, 5.1)) <= 1
    assert abs(residual) <= 5.1 + 0.3 + 0.19
    assert residual == pytest.approx(offset_mv - 10.2 * kept, abs=0.3 + 0.19)


def test_calibrate_one_fails_beyond_the_trim_range(tmp_path, monkeypatch):
    monkeypatch.setattr(slicer.spice, "run", EmulatedRun(ladder(95.0)))
    with pytest.raises(slicer.SlicerError, match="beyond the trim range"):
        slicer.calibrate_one(SearchContext(tmp_path), 4)


@pytest.mark.parametrize("stuck", [0, 1])
def test_calibrate_one_fails_on_a_stuck_slicer(tmp_path, monkeypatch, stuck):
    print(f"a slicer that always decides {stuck}")
    monkeypatch.setattr(slicer.spice, "run", EmulatedRun(lambda index, state, edge: stuck))
    with pytest.raises(slicer.SlicerError):
        slicer.calibrate_one(SearchContext(tmp_path), 4)


@pytest.mark.parametrize("flips_ps", [(6.3, 0.3, 13.3), (6.3, 13.3, 0.3)])
def test_sampling_delay_finds_each_flip(tmp_path, monkeypatch, flips_ps):
    print(f"flips at {flips_ps} ps after the clock pin for baselines 0, -32 and +32 mV")
    def decide(index, state, edge):
        cycle = round((edge - slicer.cycle_reference(0)) / slicer.PERIOD)
        step = slicer.cycle_reference(cycle) + 10e-12 + 1e-9 * state["delay"]
        return step - edge < flips_ps[index] * 1e-12
    monkeypatch.setattr(slicer.spice, "run", EmulatedRun(decide))
    figures = slicer.sampling_delay(SearchContext(tmp_path))
    assert figures["sampling_delay_ps"] == pytest.approx(flips_ps[0], abs=0.32)
    assert figures["aperture_ps"] == pytest.approx(flips_ps[2] - flips_ps[1], abs=0.64)


def test_sampling_delay_fails_when_the_step_never_flips(tmp_path, monkeypatch):
    print("a slicer that sees every step")
    monkeypatch.setattr(slicer.spice, "run", EmulatedRun(lambda index, state, edge: 1))
    with pytest.raises(slicer.SlicerError, match="outside"):
        slicer.sampling_delay(SearchContext(tmp_path))


def test_trim_gives_the_lsb_and_the_half_step(tmp_path, monkeypatch):
    print("ladder of 10.2 mV from +4.3 mV at code 0, half step 5.1 mV")
    run = EmulatedRun(None)
    def decide(index, state, edge):
        body = run.bodies[-1]
        centre = float(re.search(rf"^Binp_s{index} \S+ 0 v=0\.5\+\(([-+0-9.e]+)\+", body, re.MULTILINE).group(1))
        threshold = 4.3 - 10.2 * state["code"] - 5.1 * state["trimh"]
        return 1e3 * (state["level"] + centre) > threshold
    run.decide = decide
    monkeypatch.setattr(slicer.spice, "run", run)
    figures = slicer.trim(SearchContext(tmp_path), codes=[-8, 0, 7])
    assert figures["trim_lsb_mv"] == pytest.approx(10.2, abs=0.02)
    assert figures["trimh_mv"] == pytest.approx(5.1, abs=0.13)
    assert figures["offset_code0_mv"] == pytest.approx(4.3, abs=0.13)
    assert figures["offset_code_minus8_mv"] == pytest.approx(4.3 + 81.6, abs=0.25)


def test_trim_lsb_fails_on_a_reversed_ladder(tmp_path, monkeypatch):
    print("a ladder whose offset rises with the code")
    monkeypatch.setattr(slicer.spice, "run",
                        EmulatedRun(lambda index, state, edge: 1e3 * state["level"] > (-80.0, 70.0)[index]))
    with pytest.raises(slicer.SlicerError, match="LSB"):
        slicer.trim_lsb(SearchContext(tmp_path))


def test_trim_ladder_searches_the_ends_again_beside_the_inner_codes(tmp_path, monkeypatch):
    print("ladder of 10.2 mV from +4.3 mV at code 0, with 1.6 mV more below code -7")
    run = EmulatedRun(None)
    def decide(index, state, edge):
        body = run.bodies[-1]
        centre = float(re.search(rf"^Binp_s{index} \S+ 0 v=0\.5\+\(([-+0-9.e]+)\+", body, re.MULTILINE).group(1))
        threshold = 4.3 - 10.2 * state["code"] - 5.1 * state["trimh"] + (1.6 if state["code"] == -8 else 0.0)
        return 1e3 * (state["level"] + centre) > threshold
    run.decide = decide
    monkeypatch.setattr(slicer.spice, "run", run)
    ladder_mv, half = slicer.trim_ladder(SearchContext(tmp_path), fine_ends=True)
    assert sorted(ladder_mv) == slicer.CODES
    assert ladder_mv[-8] - ladder_mv[-7] == pytest.approx(11.8, abs=0.26)
    assert ladder_mv[6] - ladder_mv[7] == pytest.approx(10.2, abs=0.26)
    assert half == pytest.approx(5.1, abs=0.26)
    assert len(re.findall(r"^Binp_s\d+ ", run.bodies[-1], re.MULTILINE)) == 17
