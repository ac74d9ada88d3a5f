"""Link model tests"""

import dataclasses
import json

import numpy as np
import pytest

from channel import stripline
from rowlock import measure, model, tx
from rowlock.model import LaneModel, LaneParameters, ModelError

UI = model.UI
TRIMS = {"d0": 0, "d1": 0, "e0": 0, "e1": 0}


class Flat:
    def response(self, freq):
        return np.ones_like(freq, dtype=complex)


def quiet_parameters(**changes):
    """Nominal parameters with no noise or jitter, so decisions are exact"""
    return dataclasses.replace(LaneParameters.nominal(), ctle_noise_v_rms=0.0, slicer_noise_v_rms=0.0,
                               clock_rj_s=0.0, tx_rj_s=0.0, **changes)


def received(lane, words, pid, pie, trims=TRIMS, cal=0):
    data, edges = [], []
    for _ in range(words):
        dword, eword = lane.word(pid, pie, trims, cal)
        data.append(dword)
        edges.append(eword)
    return measure.words_to_bits(data, 8), measure.words_to_bits(edges, 8)


def centre_code(parameters):
    """Data code whose sampling instant lands on the pulse peak"""
    table = model.pulse_table(parameters.link(), parameters.slicer("d0").window())
    peak, _ = table.cursor()
    instants = (parameters.clock_start_s + np.asarray(parameters.pi_data_table_s) + parameters.sampling_delay_s
                - parameters.launch_s) / UI
    distance = np.mod(instants - peak + 0.5, 1.0) - 0.5
    return int(np.argmin(np.abs(distance)))


# Link
def test_pad_transfer_at_dc_is_the_resistive_divider():
    print("DC transfer of source, line and termination")
    link = model.Link(ctle=Flat())
    dc = link.pad_transfer(np.array([0.0, 1e4]))
    expected = 50 / (50 + 50 + stripline.RDC * stripline.LENGTH)
    assert dc[0].real == pytest.approx(expected, rel=1e-9)
    assert abs(dc[1]) == pytest.approx(expected, rel=0.01)


def test_pad_transfer_loses_about_six_db_at_4_ghz_and_follows_rscale():
    print("loss at 4 GHz and a 20% termination spread")
    link = model.Link(ctle=Flat())
    h = link.pad_transfer(np.array([1e6, 4e9]))
    loss = 20 * np.log10(abs(h[0]) / abs(h[1]))
    assert 5.0 < loss < 7.0
    high = model.Link(ctle=Flat(), receiver=model.Receiver(rscale=1.2)).pad_transfer(np.array([0.0]))
    assert high[0].real == pytest.approx(60 / (60 + 50 + stripline.RDC * stripline.LENGTH), rel=1e-9)


def test_source_has_its_edges_on_the_bit_boundaries():
    print("transmitter source levels and edge instants")
    axis = np.arange(0, 1e-9, 0.5e-12)
    source = model.Transmitter().source([1, 0, 0, 1], 100e-12, axis)
    assert source[np.searchsorted(axis, 150e-12)] == pytest.approx(0.4)
    assert source[np.searchsorted(axis, 300e-12)] == pytest.approx(-0.4)
    crossings = measure.crossings(axis, source, 0.0, "both")
    assert crossings == pytest.approx([225e-12, 475e-12], abs=0.5e-12)


def test_slicer_input_is_delayed_by_the_channel_and_keeps_polarity():
    print("eye of the model through a flat CTLE")
    bits = tx.prbs7(160)
    link = model.Link(ctle=Flat())
    axis, diff = link.slicer_input(bits, 100e-12, 100e-12 + len(bits) * 125e-12)
    delay = model.align_delay(axis, diff, bits, 100e-12)
    assert 100e-12 < delay < 250e-12
    eye = measure.eye(axis, diff, 125e-12, bits=bits, delay=100e-12 + delay, t_start=3e-9)
    assert eye.height > 0.05
    inverted = measure.eye(axis, -diff, 125e-12, bits=bits, delay=100e-12 + delay, t_start=3e-9)
    assert inverted.height < 0


def test_held_level_settles_at_the_dc_gain_with_its_whole_tail():
    print("DC level of a long run of ones")
    parameters = LaneParameters.nominal()
    link = parameters.link()
    axis, diff = link.slicer_input([1] * 40, 0.0, 30e-9)
    divider = 50 / (50 + 50 + stripline.RDC * stripline.LENGTH)
    expected = 0.4 * divider * 10 ** (-1.49 / 20)
    assert diff[-1] == pytest.approx(expected, abs=0.2e-3)
    assert diff[-1] > 0.16


def test_pulse_sum_matches_the_periodic_steady_state():
    print("tap sums against the FFT of repeated PRBS7")
    link = LaneParameters.nominal().link()
    levels = 2 * model.PRBS7 - 1
    periodic_axis, periodic = link.periodic_input(levels)
    bits = np.tile(model.PRBS7, 140)
    axis, diff = link.slicer_input(bits, 0.0, 139 * 127 * UI)
    late = axis > 135 * 127 * UI
    expected = np.interp(np.mod(axis[late], 127 * UI), periodic_axis, periodic)
    assert np.max(np.abs(diff[late] - expected)) < 0.3e-3
    assert np.std(expected) > 0.1


def test_pulse_peak_follows_the_channel_delay():
    table = model.pulse_table(LaneParameters.nominal().link(), 0.0)
    phase, peak = table.cursor()
    print(f"pulse peak {peak * 1e3:.1f} mV at {phase:.2f} UI")
    assert 1.2 < phase < 2.2
    assert 0.12 < peak < 0.25


# Parameters
def test_nominal_parameters_hold_the_typed_figures():
    parameters = LaneParameters.nominal()
    assert 20 * np.log10(parameters.ctle_gain) == pytest.approx(-1.49)
    assert parameters.ctle_poles_hz == [2.11e9, 17.3e9]
    table = np.asarray(parameters.pi_data_table_s)
    assert table[0] == pytest.approx(106.0e-12)
    assert np.diff(table) == pytest.approx(3.90625e-12)
    assert parameters.noise_rms() == pytest.approx(np.hypot(0.948e-3, 1.43e-3))
    assert parameters.jitter_rms() == pytest.approx(0.5e-12)


def test_parameters_survive_json(tmp_path):
    print("JSON round trip")
    parameters = dataclasses.replace(LaneParameters.nominal(), corner="ss",
                                     offsets_v={"d0": 1e-3, "d1": -2e-3, "e0": 0.0, "e1": 4e-3})
    path = tmp_path / "lane.json"
    parameters.to_json(path)
    assert LaneParameters.from_json(path) == parameters


@pytest.mark.parametrize("change", [
    lambda data: data.pop("trim_lsb_v"),
    lambda data: data.pop("pi_edge_table_s"),
    lambda data: data.update(extra=1.0),
    lambda data: data.update(trim_lsb_v="ten"),
    lambda data: data.update(trim_lsb_v=0.0),
    lambda data: data.update(pi_data_table_s=data["pi_data_table_s"][:63]),
    lambda data: data.update(pi_data_table_s=data["pi_data_table_s"][::-1]),
    lambda data: data.update(offsets_v={"d0": 0.0, "d1": 0.0, "e0": 0.0}),
    lambda data: data.update(ctle_poles_hz=[-1e9]),
    lambda data: data.update(aperture_s=None),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    print("a garbled parameter file must fail")
    data = dataclasses.asdict(LaneParameters.nominal())
    change(data)
    path = tmp_path / "lane.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ModelError):
        LaneParameters.from_json(path)


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "lane.json"
    path.write_text("{ not json")
    with pytest.raises(ModelError):
        LaneParameters.from_json(path)
    with pytest.raises(ModelError):
        LaneParameters.from_json(tmp_path / "missing.json")


def test_nan_figure_fails():
    with pytest.raises(ModelError):
        dataclasses.replace(LaneParameters.nominal(), ctle_noise_v_rms=float("nan"))


# Behavioural lane
def test_calibration_decisions_follow_offset_trim_and_half_step():
    print("cal decisions against the threshold rule")
    lsb = 10.23e-3

    def ones(offset, trim, cal):
        parameters = quiet_parameters(offsets_v={"d0": offset, "d1": offset, "e0": offset, "e1": offset})
        lane = LaneModel(parameters, data="quiet")
        trims = {name: trim for name in TRIMS}
        data, edges = received(lane, 4, 0, 16, trims, cal)
        return int(data.sum() + edges.sum())

    assert ones(-4e-3, 0, 1) == 64
    assert ones(-4e-3, 0, 0) == 0
    assert ones(-6e-3, 0, 1) == 0
    assert ones(-14e-3, 1, 0) == 0
    assert ones(-14e-3, 2, 0) == 64
    assert ones(-7.6 * lsb, 7, 1) == 0
    assert ones(8 * lsb, -8, 1) == 64


def test_calibration_gain_takes_the_gate_across_the_pads():
    print("1.4 kohm gate, 50 ohm source, channel DC resistance and the CTLE's DC gain")
    parameters = quiet_parameters(cal_gate_ohms=1400.0)
    load = 50 * 700 / 750
    pad = load / (load + 50 + stripline.RDC * stripline.LENGTH)
    gain = float(parameters.ctle().response(np.array([0.0]))[0].real)
    assert parameters.calibration_gain() == pytest.approx(2 * pad * gain)
    assert quiet_parameters(cal_gate_ohms=700.0).calibration_gain() < parameters.calibration_gain()


def test_far_end_during_calibration_moves_the_decisions():
    print("a far end that reaches the slicer at the half step's size turns the decisions")
    parameters = quiet_parameters(cal_gate_ohms=1400.0, offsets_v={s: -6e-3 for s in TRIMS})
    reach = parameters.calibration_gain()

    def ones(far_end_v, cal=1):
        lane = LaneModel(parameters, data="quiet", far_end_v=far_end_v)
        data, edges = received(lane, 4, 0, 16, TRIMS, cal)
        return int(data.sum() + edges.sum())

    assert ones(0.0) == 0
    assert ones(2e-3 / reach) == 64
    assert ones(-2e-3 / reach) == 0
    assert ones(2e-3 / reach, cal=0) == 0


def test_quiet_far_end_leaves_the_model_as_it_was():
    parameters = LaneParameters.nominal()
    plain = LaneModel(parameters, seed=3)
    gated = LaneModel(dataclasses.replace(parameters, cal_gate_ohms=900.0), seed=3, far_end_v=0.0)
    for cal in (1, 1, 0, 0, 0):
        assert plain.word(5, 21, TRIMS, cal) == gated.word(5, 21, TRIMS, cal)


def test_far_end_needs_a_gate_resistance():
    with pytest.raises(ModelError):
        LaneModel(LaneParameters.nominal(), far_end_v=10e-3)
    for bad in (float("nan"), "1e-3", None):
        with pytest.raises(ModelError):
            LaneModel(quiet_parameters(cal_gate_ohms=900.0), far_end_v=bad)


@pytest.mark.parametrize("ohms", [0.0, -900.0, float("inf"), "900", True])
def test_gate_resistance_must_be_positive_and_finite(ohms):
    with pytest.raises(ModelError):
        quiet_parameters(cal_gate_ohms=ohms)


def test_parameter_files_without_a_gate_still_read(tmp_path):
    path = tmp_path / "old.json"
    LaneParameters.nominal().to_json(path)
    data = json.loads(path.read_text())
    del data["cal_gate_ohms"]
    path.write_text(json.dumps(data))
    parameters = LaneParameters.from_json(path)
    assert parameters.cal_gate_ohms is None
    with pytest.raises(ModelError):
        parameters.calibration_gain()


def test_quiet_line_decides_on_the_offset_sign():
    for offset, expected in ((2e-3, 255), (-2e-3, 0)):
        parameters = quiet_parameters(offsets_v={"d0": offset, "d1": offset, "e0": offset, "e1": offset})
        lane = LaneModel(parameters, data="quiet")
        assert lane.word(10, 26, TRIMS, 0) == (expected, expected)


def test_stuck_streams_give_stuck_words():
    lane = LaneModel(quiet_parameters(), data="ones")
    for _ in range(20):
        lane.word(0, 16, TRIMS, 0)
    assert lane.word(0, 16, TRIMS, 0) == (255, 255)
    lane.data = "zeros"
    for _ in range(20):
        lane.word(0, 16, TRIMS, 0)
    assert lane.word(0, 16, TRIMS, 0) == (0, 0)
    assert set(lane.sent_bits[-100:]) == {0}


def test_prbs7_arrives_clean_at_the_eye_centre_and_odd_bits_come_from_d0():
    print("PRBS7 at the centre code, then with d0 stuck high by its offset")
    parameters = quiet_parameters()
    code = centre_code(parameters)
    data, _ = received(LaneModel(parameters), 80, code, (code + 16) % 64)
    errors, compared, rotation = measure.prbs_compare(data[160:], tx.prbs7(127))
    assert errors == 0 and compared == 480
    stuck = quiet_parameters(offsets_v={"d0": 0.3, "d1": 0.0, "e0": 0.0, "e1": 0.0})
    data, _ = received(LaneModel(stuck), 80, code, (code + 16) % 64)
    assert np.all(data[1::2] == 1)
    expected = np.array(tx.prbs7(127))[(rotation + np.arange(480)) % 127]
    assert np.array_equal(data[160::2], expected[0::2])


def test_word_slots_follow_the_demultiplexer():
    print("bit 0 of every word is d1, one UI before the first d0")
    assert model.SLOT_SLICERS[:8] == ("d1", "d0") * 4
    assert model.SLOT_SLICERS[8:] == ("e1", "e0") * 4
    assert list(model.SLOT_UI[:8]) == list(range(-1, 7))


def test_edge_sample_spacing_follows_the_edge_code():
    print("edge code 32 above the data code samples the next bit")
    parameters = quiet_parameters()
    code = centre_code(parameters)
    data, edges = received(LaneModel(parameters), 40, code, (code + 32) % 64)
    assert np.array_equal(edges[100:-1], data[101:])
    data, edges = received(LaneModel(parameters), 40, code, code)
    assert np.array_equal(edges[100:], data[100:])


@pytest.mark.parametrize("skew_ui, even_moves", [(0.3, True), (-0.3, False)])
def test_data_pair_skew_moves_the_even_bits_alone(skew_ui, even_moves):
    print(f"d0 sampling 0.375 UI late, clk_db {skew_ui:+.1f} UI off half a period")
    code = (centre_code(quiet_parameters()) + 12) % 64
    reference, _ = received(LaneModel(quiet_parameters()), 80, code, (code + 16) % 64)
    parameters = quiet_parameters(clock_pair_skew_s={"data": skew_ui * UI, "edge": 0.0})
    data, _ = received(LaneModel(parameters), 80, code, (code + 16) % 64)
    assert np.array_equal(data[161::2], reference[161::2])
    if even_moves:
        assert np.array_equal(data[160::2], reference[161::2])
    else:
        assert np.array_equal(data[160::2], reference[160::2])


def test_pair_skew_of_half_a_ui_fails():
    print("a clkb skew of half a UI is a code error, not a skew")
    with pytest.raises(ModelError):
        quiet_parameters(clock_pair_skew_s={"data": 0.0, "edge": UI / 2})
    with pytest.raises(ModelError):
        quiet_parameters(clock_pair_skew_s={"data": 0.0})


def test_later_start_phase_and_code_delay_the_stream_alike():
    print("one UI of start phase against 32 codes")
    parameters = quiet_parameters()
    code = centre_code(parameters)
    base, _ = received(LaneModel(parameters), 40, code, (code + 16) % 64)
    later, _ = received(LaneModel(parameters, start_phase_ui=1.0), 40, code, (code + 16) % 64)
    assert np.array_equal(later[100:-1], base[101:])
    shifted = (code + 32) % 64
    coded, _ = received(LaneModel(parameters), 40, shifted, (shifted + 16) % 64)
    turn = 1 if shifted < code else 0
    assert np.array_equal(coded[100:-1 - 2 * turn], base[101 + 2 * turn:])


def test_frequency_offset_slips_bits_forward():
    print("+2000 ppm skips one bit in 500 UI, -2000 ppm repeats one")
    parameters = quiet_parameters()
    code = centre_code(parameters)
    pattern = tx.prbs7(127)
    for ppm, step in ((2000, 1), (-2000, -1)):
        data, _ = received(LaneModel(parameters, ppm=ppm, start_phase_ui=-0.5), 126, code, (code + 16) % 64)
        _, _, early = measure.prbs_compare(data[0:127], pattern)
        _, _, late = measure.prbs_compare(data[500:627], pattern)
        assert (late - early - 500) % 127 == step % 127


def test_code_wrap_moves_the_clock_one_code_on():
    lane = LaneModel(quiet_parameters())
    for pid in (61, 62, 63, 0, 1, 63, 62):
        lane.word(pid, (pid + 16) % 64, TRIMS, 0)
    assert lane.data_code == 62
    lane = LaneModel(quiet_parameters())
    for pid in (2, 0, 62):
        lane.word(pid, (pid + 16) % 64, TRIMS, 0)
    assert lane.data_code == -2


def test_quiet_spell_sends_nothing_and_prbs_resumes():
    lane = LaneModel(quiet_parameters())
    for _ in range(10):
        lane.word(0, 16, TRIMS, 0)
    lane.data = "quiet"
    for _ in range(10):
        lane.word(0, 16, TRIMS, 0)
    levels = lane.sent_levels
    assert np.all(levels[-60:] == 0)
    assert levels.size == lane.sent_bits.size
    assert set(levels[:60]) == {-1, 1}


def test_noise_is_seeded():
    parameters = dataclasses.replace(LaneParameters.nominal(), corner="tt")
    first = [LaneModel(parameters, seed=5, data="quiet").word(0, 16, TRIMS, 0) for _ in range(1)]
    again = [LaneModel(parameters, seed=5, data="quiet").word(0, 16, TRIMS, 0) for _ in range(1)]
    assert first == again
    lane = LaneModel(parameters, seed=5, data="quiet")
    words = [lane.word(0, 16, TRIMS, 0)[0] for _ in range(50)]
    ones = sum(bin(word).count("1") for word in words)
    assert 100 < ones < 300


@pytest.mark.parametrize("pid, pie, trims, cal", [
    (64, 16, TRIMS, 0), (-1, 16, TRIMS, 0), (0, 16.0, TRIMS, 0), (0, 16, TRIMS, 2),
    (0, 16, {"d0": 0, "d1": 0, "e0": 0}, 0), (0, 16, {"d0": 8, "d1": 0, "e0": 0, "e1": 0}, 0),
    (0, 16, {"d0": -9, "d1": 0, "e0": 0, "e1": 0}, 0),
])
def test_bad_word_inputs_fail(pid, pie, trims, cal):
    lane = LaneModel(LaneParameters.nominal())
    with pytest.raises(ModelError):
        lane.word(pid, pie, trims, cal)


def test_unknown_data_mode_fails():
    with pytest.raises(ModelError):
        LaneModel(LaneParameters.nominal(), data="idle")


# Codes and tables
def test_sampling_code_picks_the_nearest_instant_modulo_one_ui():
    table = np.asarray(LaneParameters.nominal().pi_data_table_s)
    code, distance = model.sampling_code(table, 100e-12, 6.32e-12, 100e-12 + 106e-12 + 6.32e-12 + 10 * 3.90625e-12
                                         + 1e-12 + 3 * UI)
    assert code in (10, 42)
    assert distance == pytest.approx(-1e-12)


def test_interpolated_table_closes_the_turn():
    table = model.interpolate_table([0, 16, 32, 48], np.array([100, 162.5, 225, 287.5]) * 1e-12)
    assert table[8] == pytest.approx(131.25e-12)
    assert table[56] == pytest.approx(318.75e-12)


def test_phase_interpolator_inl_of_a_bowed_table():
    codes = np.arange(64)
    bow = 2e-12 * np.sin(np.pi * codes / 63)
    interpolator = model.PhaseInterpolator(100e-12 + codes * 3.90625e-12 + bow)
    assert 0.9e-12 < interpolator.inl() < 1.4e-12
    assert model.PhaseInterpolator(100e-12 + codes * 3.90625e-12).inl() < 1e-18
    assert interpolator.delay(64) == pytest.approx(interpolator.table[0] + 250e-12)


def test_pi_table_with_a_small_step_back_is_accepted_and_a_jump_is_not():
    print("a measured PI table that steps back 0.3 ps at one code, and one that jumps 40 ps")
    table = np.asarray(LaneParameters.nominal().pi_data_table_s)
    back = table.copy()
    back[28] = back[29] + 0.3e-12
    assert model.check_table("table", back)[28] > model.check_table("table", back)[29]
    jump = table.copy()
    jump[30:] += 40e-12
    with pytest.raises(ModelError):
        model.check_table("table", jump)
    with pytest.raises(ModelError):
        model.check_table("table", table[::-1])
