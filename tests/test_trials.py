"""Lock and tracking trial tests"""

import dataclasses

import numpy as np
import pytest

from rowlock import loop, model, trials
from rowlock.model import LaneModel, LaneParameters

UI = model.UI
TRIMS = {"d0": 0, "d1": 0, "e0": 0, "e1": 0}


def quiet_parameters(**changes):
    return dataclasses.replace(LaneParameters.nominal(), ctle_noise_v_rms=0.0, slicer_noise_v_rms=0.0,
                               clock_rj_s=0.0, tx_rj_s=0.0, **changes)


def centre_code(parameters):
    table = model.pulse_table(parameters.link(), parameters.slicer("d0").window())
    peak, _ = table.cursor()
    instants = (parameters.clock_start_s + np.asarray(parameters.pi_data_table_s) + parameters.sampling_delay_s
                - parameters.launch_s) / UI
    return int(np.argmin(np.abs(np.mod(instants - peak + 0.5, 1.0) - 0.5)))


@pytest.mark.parametrize("data_skew_ui, edge_skew_ui", [(0.0, 0.0), (0.3, -0.2), (-0.2, 0.3)])
def test_batch_lane_decides_as_the_lane_model_does(data_skew_ui, edge_skew_ui):
    print(f"BatchLane against LaneModel at two codes, data and edge words, clkb skews {data_skew_ui:+.1f} "
          f"and {edge_skew_ui:+.1f} UI")
    parameters = quiet_parameters(clock_pair_skew_s={"data": data_skew_ui * UI, "edge": edge_skew_ui * UI})
    centre = centre_code(parameters)
    for code in (centre, centre + 5):
        lane = LaneModel(parameters, start_phase_ui=0.3)
        words = [lane.word(code % 64, (code + 16) % 64, TRIMS, 0) for _ in range(600)]
        data = np.concatenate([loop.word_bits(words[k][0] | words[k + 1][0] << 8) for k in range(400, 600, 2)])
        edges = np.concatenate([loop.word_bits(words[k][1] | words[k + 1][1] << 8) for k in range(400, 600, 2)])

        # The batch lane starts 400 lane words on, in the PRBS7 steady state
        batch = trials.BatchLane(parameters, 1, np.random.default_rng(1), 0.0, 0.3)
        batch.slot[:] = 400 * 8
        received = [batch.word(np.array([0]), np.array([code]), np.zeros((1, 4))) for _ in range(100)]
        assert np.array_equal(np.concatenate([item[0][0] for item in received]), data)
        mismatches = np.count_nonzero(np.concatenate([item[1][0] for item in received]) != edges)
        print(f"code {code}: {mismatches} edge decisions differ of {edges.size}")
        assert mismatches <= 2


def test_clean_start_locks_in_32_words():
    print("zero ppm, start at the eye centre")
    parameters = quiet_parameters()
    lane = trials.BatchLane(parameters, 3, np.random.default_rng(1), 0.0, 0.0)
    centre = centre_code(parameters)
    lane.start[:] = -centre / 32
    result = trials.run(lane, np.zeros((3, 4), dtype=int), track_words=16, settle_words=4)
    assert list(result.lock_words) == [32, 32, 32]
    assert not np.any(result.timed_out)
    assert result.largest_step <= 2
    assert np.all(np.isfinite(result.phases))
    assert np.all(result.track_errors == 0)


def test_offset_beyond_the_trim_never_locks():
    print("d0 offset far beyond the trim range: lock_timeout")
    parameters = quiet_parameters(offsets_v={"d0": 0.3, "d1": 0.0, "e0": 0.0, "e1": 0.0})
    lane = trials.BatchLane(parameters, 2, np.random.default_rng(1), [100.0, -100.0], 0.4)
    result = trials.run(lane, np.array([[7, 0, 0, 0]] * 2), track_words=4, settle_words=0)
    assert list(result.lock_words) == [loop.LOCK_TIMEOUT] * 2
    assert np.all(result.timed_out)
    assert result.words == loop.LOCK_TIMEOUT


def test_loop_follows_the_frequency_offset():
    print("integral after lock at +-500 ppm")
    parameters = quiet_parameters()
    lane = trials.BatchLane(parameters, 2, np.random.default_rng(3), [500.0, -500.0], 0.2)
    result = trials.run(lane, np.zeros((2, 4), dtype=int), track_words=200, settle_words=200)
    assert not np.any(result.timed_out)
    # the sampling instant keeps its place in the data, 16 UI a word, where it would drift 0.008 UI a word
    slope = np.diff(result.phases, axis=1).mean(axis=1)
    assert slope == pytest.approx(np.full((2, 2), 16.0), abs=5e-4)
    offsets = trials.offsets_from_centre(result.phases, float(np.mean(result.phases[0, :, 0]) % 1.0))
    assert np.max(np.abs(offsets)) < 0.2


@pytest.mark.parametrize("data_skew_ui", [0.15, -0.15])
def test_recorded_instants_carry_the_data_pair_skew(data_skew_ui):
    print(f"d1 recorded one UI before d0, moved {data_skew_ui:+.2f} UI by its clkb skew")
    parameters = quiet_parameters(clock_pair_skew_s={"data": data_skew_ui * UI, "edge": 0.0})
    lane = trials.BatchLane(parameters, 2, np.random.default_rng(3), [100.0, -100.0], 0.2)
    result = trials.run(lane, np.zeros((2, 4), dtype=int), track_words=32, settle_words=16)
    gap = result.phases[..., 1] - result.phases[..., 0]
    assert gap == pytest.approx(-1.0 + data_skew_ui, abs=1e-3)


def test_offsets_are_taken_about_the_eye_centre_with_their_sign():
    print("one trial 0.05 UI late of a centre at 0.3 UI, one 0.1 UI early of it across the UI boundary")
    steps = np.arange(200)
    wave = 0.02 * np.sin(2 * np.pi * 5 * steps / 200)
    phases = np.vstack([7.35 + wave, 0.2 + wave])
    offsets = trials.offsets_from_centre(phases, 0.3)
    assert offsets.shape == phases.shape
    assert offsets[0].mean() == pytest.approx(0.05, abs=1e-3)
    assert offsets[1].mean() == pytest.approx(-0.1, abs=1e-3)
    assert offsets.max() == pytest.approx(0.07, abs=1e-3)
    assert offsets.min() == pytest.approx(-0.12, abs=1e-3)
    wrapped = trials.offsets_from_centre(np.array([0.98, 1.02]), 0.0)
    assert wrapped == pytest.approx([-0.02, 0.02])


@pytest.mark.parametrize("phases, centre", [(np.full((2, 3), np.nan), 0.3), (np.array([[0.1, np.nan]]), 0.3),
                                            (np.zeros((2, 0)), 0.3), (np.zeros((2, 3)), float("nan"))])
def test_offsets_fail_on_no_words_or_no_centre(phases, centre):
    with pytest.raises(ValueError):
        trials.offsets_from_centre(phases, centre)
