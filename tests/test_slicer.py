"""Slicer measurement tests"""


import numpy as np
import pytest

from rowlock import slicer


def ramp_decisions(threshold_mv, start=-20.0, stop=20.0, step=1.0):
    values = np.arange(start, stop + step / 2, step)
    return values, (values > threshold_mv).astype(int)


# Crossing

def test_crossing_positive_threshold():
    values, decisions = ramp_decisions(3.4)
    assert slicer.crossing(values, decisions) == pytest.approx(3.5)


def test_crossing_negative_threshold():
    values, decisions = ramp_decisions(-6.2)
    assert slicer.crossing(values, decisions) == pytest.approx(-6.5)


def test_crossing_half_millivolt_ramp():
    values, decisions = ramp_decisions(1.1, step=0.5)
    assert slicer.crossing(values, decisions) == pytest.approx(1.25)


def test_crossing_chatter_takes_band_centre():
    values = np.arange(0.0, 8.0)
    decisions = np.array([0, 0, 1, 0, 1, 1, 1, 1])
    assert slicer.crossing(values, decisions) == pytest.approx(2.5)


@pytest.mark.parametrize("values, decisions", [
    (np.arange(5.0), np.zeros(5, dtype=int)),
    (np.arange(5.0), np.ones(5, dtype=int)),
    (np.arange(5.0), np.array([1, 1, 0, 0, 0])),
    (np.arange(5.0), np.array([0, 0, 2, 1, 1])),
    (np.arange(5.0), np.array([0, 0, 1, 1])),
    (np.array([0.0, 1.0, np.nan, 3.0, 4.0]), np.array([0, 0, 1, 1, 1])),
    (np.array([0.0, 2.0, 1.0, 3.0, 4.0]), np.array([0, 0, 1, 1, 1])),
    (np.arange(12.0), np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1])),
    (np.array([]), np.array([])),
])
def test_crossing_rejects_garbled_input(values, decisions):
    with pytest.raises(ValueError):
        slicer.crossing(values, decisions)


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

def sweep_decisions(offset_mv, lsb_mv):
    # Calibration runs at 0 V with the half step asserted
    return [int(offset_mv - lsb_mv * code - lsb_mv / 2 < 0) for code in slicer.CODES]


@pytest.mark.parametrize("offset_mv, expected", [(23.0, 2), (-23.0, -2), (0.0, 0), (4.9, 0), (5.1, 1)])
def test_calibration_code_first_one(offset_mv, expected):
    lsb = 10.0
    code = slicer.calibration_code(slicer.CODES, sweep_decisions(offset_mv, lsb))
    assert code == expected
    assert abs(offset_mv - lsb * code) <= lsb / 2


@pytest.mark.parametrize("offset_mv", [23.0, -23.0, 4.9, -71.0])
def test_offset_at_code0_undoes_the_kept_code(offset_mv):
    lsb = 10.0
    code = slicer.calibration_code(slicer.CODES, sweep_decisions(offset_mv, lsb))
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
    assert slicer.calibration_code(slicer.CODES, [0] * 16) is None
    assert slicer.calibration_code(slicer.CODES, [1] * 16) == -8


def test_calibration_code_rejects_garbled_sweep():
    with pytest.raises(ValueError):
        slicer.calibration_code(list(reversed(slicer.CODES)), [0] * 16)
    with pytest.raises(ValueError):
        slicer.calibration_code(slicer.CODES, [0] * 15)
    with pytest.raises(ValueError):
        slicer.calibration_code(slicer.CODES, [0] * 15 + [None])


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

def test_read_decisions_from_waveform(tmp_path):
    vdd = 0.7
    time = np.arange(0.0, 2e-9, 1e-12)
    phase = np.mod(time - 100e-12, slicer.PERIOD)
    clock = np.where(phase < slicer.PERIOD / 2, vdd, 0.0)
    cycle = np.floor((time - 100e-12) / slicer.PERIOD).astype(int)
    outp = np.where((cycle % 2 == 0) & (time > 120e-12), vdd, 0.0)
    outn = vdd - outp
    columns = []
    for vector in (clock, outp, outn):
        columns += [time, vector]
    np.savetxt(tmp_path / "decisions.dat", np.column_stack(columns))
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
