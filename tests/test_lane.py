"""Lane bench checks"""

import dataclasses

import numpy as np
import pytest

from rowlock import lane, measure, model, tx

LEAF = """* cell
.subckt {name} a b vdd vss
.param ajf=7.29e-16
Nn1 a b vss vss nmos_slvt l=20n nfin=2 delvtrand={{agauss(0,8m,1)*mismatch}}
Cw_a a vss {{0.15f*cscale*wscale}}
{extra}
.ends
"""


def netlist(extra=None, skip=None):
    parts = []
    for cell in lane.LEAF_CELLS:
        if cell == skip:
            continue
        parts.append(LEAF.format(name=cell, extra=(extra or {}).get(cell, "")))
    return "\n".join(parts)


def test_netlist_of_transistors_passes():
    print("checking a netlist of transistor leaves")
    counts = lane.check_transistor_netlist(netlist())
    assert counts["ctle"] == 1


@pytest.mark.parametrize("line", [
    "E1 a vss b vss 2",
    "B1 a vss v=0.3",
    "Vx a vss 0.3",
    "S1 a b c vss sw",
    "Aand [a b] y gate",
    "Mx a b vss vss nmos_slvt",
])
def test_ideal_element_in_a_leaf_fails(line):
    print(f"planting '{line}' in the ctle")
    with pytest.raises(lane.LaneError):
        lane.check_transistor_netlist(netlist({"ctle": line}))


def test_device_without_mismatch_fails():
    print("a device without delvtrand")
    with pytest.raises(lane.LaneError, match="mismatch"):
        lane.check_transistor_netlist(netlist({"pi": "Nn2 a b vss vss nmos_slvt nfin=1"}))


REPEATED = """
.subckt demux_flop d q vdd vss
Nf1 q d vss vss nmos_lvt l=20n nfin=1 delvtrand={{agauss(0,8m,1)*mismatch}}
Nf2 q d vdd vdd pmos_lvt l=20n nfin=1 delvtrand={{agauss(0,8m,1)*mismatch}}
{extra}
.ends demux_flop
"""


def test_devices_of_repeated_cells_count_in_their_leaf():
    print("a demux with three flops of two devices each")
    flops = "\n".join(f"Xflop{index} a b vdd vss demux_flop $ one of three flops" for index in range(3))
    counts = lane.check_transistor_netlist(netlist({"demux": flops}) + REPEATED.format(extra=""))
    assert counts["demux"] == 7
    assert counts["clkdiv"] == 1


@pytest.mark.parametrize("line, match", [
    ("Nf3 q d vss vss nmos_lvt l=20n nfin=1", "mismatch"),
    ("Ef q vss d vss 2", "non-transistor"),
    ("Xinner a b vdd vss demux_flop", "itself"),
])
def test_repeated_cell_is_held_to_the_leaf_rules(line, match):
    print(f"planting '{line}' in the demux flop")
    flops = "Xflop0 a b vdd vss demux_flop"
    with pytest.raises(lane.LaneError, match=match):
        lane.check_transistor_netlist(netlist({"demux": flops}) + REPEATED.format(extra=line))


def test_missing_cell_fails():
    print("a netlist without the slicer")
    with pytest.raises(lane.LaneError, match="slicer"):
        lane.check_transistor_netlist(netlist(skip="slicer"))


def test_unknown_subcircuit_fails():
    print("a leaf that instantiates a cell the netlist lacks")
    with pytest.raises(lane.LaneError, match="ideal_amp"):
        lane.check_transistor_netlist(netlist({"demux": "X1 a b ideal_amp"}))


def decisions_for(crossing_code, phase=0.0, unsettled=None):
    """Decisions every 250 ps at a clock phase through a trim sweep that turns to ones at crossing_code

    A decision taken less than 20 ps after the trim moved gives unsettled,
    where that is given.
    """
    stop = lane.OFFSET_SETTLE + len(lane.TRIM_CODES) * lane.OFFSET_HOLD
    times = np.arange(phase, stop, 250e-12)
    ones = []
    for time in times:
        index = int((time - lane.OFFSET_SETTLE) // lane.OFFSET_HOLD)
        code = lane.TRIM_CODES[max(index, 0)]
        moved = time - (lane.OFFSET_SETTLE + index * lane.OFFSET_HOLD)
        if unsettled is not None and index > 0 and moved < 20e-12:
            ones.append(unsettled)
        else:
            ones.append(code >= crossing_code)
    return times, np.array(ones)


@pytest.mark.parametrize("crossing", [-8, -7, -1, 0, 3, 7])
@pytest.mark.parametrize("phase", [0.0, 10e-12, 70e-12, 187.5e-12, 249e-12])
def test_crossing_code_is_the_first_code_with_ones(crossing, phase):
    print(f"trim sweep crossing at {crossing}, clock phase {phase * 1e12:.1f} ps")
    times, ones = decisions_for(crossing, phase)
    assert lane.crossing_code(times, ones) == crossing


@pytest.mark.parametrize("unsettled", [True, False])
def test_decisions_while_the_trim_moves_are_skipped(unsettled):
    print(f"decisions just after each trim step read {unsettled}")
    for phase in np.arange(0.0, 250e-12, 12.5e-12):
        times, ones = decisions_for(2, phase, unsettled)
        assert lane.crossing_code(times, ones) == 2


@pytest.mark.parametrize("crossing", [-5, 0, 3])
def test_crossing_code_reads_only_codes_held_past_the_start(crossing):
    print(f"crossing at {crossing}, decisions before the third code left out")
    times, ones = decisions_for(crossing)
    after = lane.OFFSET_SETTLE + 1.6 * lane.OFFSET_HOLD
    kept = times > after
    assert lane.crossing_code(times[kept], ones[kept], after) == crossing
    with pytest.raises(lane.LaneError):
        lane.crossing_code(times[kept], ones[kept])


def test_crossing_code_past_the_range_is_eight():
    print("a slicer that never turns to ones")
    times, ones = decisions_for(8)
    assert lane.crossing_code(times, ones) == 8


def test_crossing_code_without_decisions_fails():
    print("a sweep with no decisions")
    with pytest.raises(lane.LaneError):
        lane.crossing_code(np.array([]), np.array([], dtype=bool))


def test_offsets_from_crossings_sit_mid_interval():
    print("offsets of crossings -3, 0, +5 and 8 at a 10 mV LSB")
    offsets = lane.offsets_from_crossings({"d0": -3, "d1": 0, "e0": 5, "e1": 8}, 10e-3)
    assert offsets["d0"] == pytest.approx(30e-3, abs=1e-12)
    assert offsets["d1"] == 0
    assert offsets["e0"] == pytest.approx(-50e-3, abs=1e-12)
    assert offsets["e1"] == pytest.approx(-80e-3, abs=1e-12)
    with pytest.raises(lane.LaneError):
        lane.offsets_from_crossings({"d0": 9, "d1": 0, "e0": 0, "e1": 0}, 10e-3)
    with pytest.raises(lane.LaneError):
        lane.offsets_from_crossings({"d0": 0, "d1": 0, "e0": 0, "e1": 0}, -1e-3)
    with pytest.raises(KeyError):
        lane.offsets_from_crossings({"d0": 0}, 10e-3)


def nrz(bits, t0, delay, step=1e-12):
    axis = np.arange(0, t0 + len(bits) * 125e-12 + delay, step)
    index = np.floor((axis - t0 - delay) / 125e-12).astype(int)
    wave = np.where((index >= 0) & (index < len(bits)), 0.0, 0.0)
    inside = (index >= 0) & (index < len(bits))
    wave[inside] = np.where(np.array(bits)[index[inside]] > 0, 0.1, -0.1)
    return axis, wave


@pytest.mark.parametrize("delay", [37e-12, 190e-12, 402e-12])
def test_align_delay_finds_a_known_delay(delay):
    print(f"aligning NRZ delayed by {delay * 1e12:.0f} ps")
    bits = tx.prbs7(100)
    axis, wave = nrz(bits, 100e-12, delay)
    assert model.align_delay(axis, wave, bits, 100e-12) == pytest.approx(delay, abs=1e-12)


def test_align_delay_garbled_input_fails():
    print("aligning a garbled waveform")
    bits = tx.prbs7(100)
    axis, wave = nrz(bits, 100e-12, 50e-12)
    wave[10] = np.nan
    with pytest.raises(measure.MeasureError):
        model.align_delay(axis, wave, bits, 100e-12)
    with pytest.raises(measure.MeasureError):
        model.align_delay(axis[:5], wave[:4], bits, 100e-12)
    with pytest.raises(measure.MeasureError):
        model.align_delay(axis, np.nan_to_num(wave), [1] * 50, 100e-12)


def test_sampling_code_picks_the_nearest_instant_either_clock_edge():
    print("PI code nearest an eye centre")
    table = 30e-12 + np.arange(64) * 250e-12 / 64
    # centre 100 ps after the clock start: code 18 lands at 100.3 ps
    code, error = model.sampling_code(table, 0.0, 0.0, 100e-12)
    assert code in (18, 50)
    assert abs(error) < 2e-12
    # a sampling delay of 20 ps moves the code back by five
    code_late, _ = model.sampling_code(table, 0.0, 20e-12, 100e-12)
    assert code_late % 32 == (code - 5) % 32


def test_sampling_code_garbled_table_fails():
    print("PI table with too few codes")
    with pytest.raises(measure.MeasureError):
        model.sampling_code(np.arange(10) * 1e-12, 0.0, 0.0, 0.0)


def test_phase_distance_wraps_at_one_ui():
    print("phase distances across the UI wrap")
    assert model.phase_distance(10e-12, 120e-12) == pytest.approx(15 / 125)
    assert model.phase_distance(120e-12, 10e-12) == pytest.approx(15 / 125)
    assert model.phase_distance(0.0, 62.5e-12) == pytest.approx(0.5)


def test_signed_phase_is_positive_late_and_wraps():
    print("an instant 15 ps late and 15 ps early of its reference, across the UI wrap")
    assert model.signed_phase(10e-12, 120e-12) == pytest.approx(15 / 125)
    assert model.signed_phase(120e-12, 10e-12) == pytest.approx(-15 / 125)
    assert model.signed_phase(1015e-12, 0.0) == pytest.approx(-110 / 125 + 1)
    for garbled in (float("nan"), None, "1e-12"):
        with pytest.raises(model.ModelError):
            model.signed_phase(garbled, 0.0)


def skewed_parameters(data_skew_ps, edge_skew_ps):
    return dataclasses.replace(model.LaneParameters.nominal(),
                               clock_pair_skew_s={"data": data_skew_ps * 1e-12, "edge": edge_skew_ps * 1e-12})


def d0_instant(parameters, pid):
    return parameters.clock_start_s + parameters.pi_data_table_s[pid] + parameters.sampling_delay_s


@pytest.mark.parametrize("d0_late_ps, data_skew_ps, edge_skew_ps, worst", [
    (5.0, 20.0, -10.0, "d1"),
    (5.0, -2.0, 3.0, "d0"),
    (-7.5, 3.0, -3.0, "d0"),
    (-2.5, -15.0, 10.0, "d1"),
])
def test_slicer_offsets_place_each_slicer_from_its_centre(d0_late_ps, data_skew_ps, edge_skew_ps, worst):
    print(f"d0 {d0_late_ps:+.1f} ps from the eye centre, clkb skews {data_skew_ps:+.1f} and {edge_skew_ps:+.1f} ps, "
          f"{worst} worse")
    parameters = skewed_parameters(data_skew_ps, edge_skew_ps)
    pid = 20
    centre = d0_instant(parameters, pid) - d0_late_ps * 1e-12
    offsets = lane.slicer_offsets(parameters, pid, pid + 16, centre)
    expected = {"d0": d0_late_ps, "d1": d0_late_ps + data_skew_ps, "e0": d0_late_ps, "e1": d0_late_ps + edge_skew_ps}
    for slicer, value in expected.items():
        assert offsets[slicer] == pytest.approx(value / 125, abs=1e-9), slicer
    assert lane.worst_data_offset(offsets) == pytest.approx(abs(offsets[worst]))
    assert lane.worst_data_offset(offsets) == pytest.approx(abs(expected[worst]) / 125)


def test_slicer_offsets_fail_on_missing_or_garbled_input():
    parameters = skewed_parameters(20.0, 0.0)
    with pytest.raises(lane.LaneError):
        lane.slicer_offsets(parameters, 20, 36, float("nan"))
    with pytest.raises(lane.LaneError):
        lane.slicer_offsets({"corner": "tt"}, 20, 36, 0.0)
    with pytest.raises(model.ModelError):
        lane.slicer_offsets(parameters, 64, 36, 0.0)
    for offsets in ({"d0": 0.01}, {"d0": 0.01, "d1": float("nan")}, {"d0": 0.01, "d1": "0.2"}, None):
        with pytest.raises(lane.LaneError):
            lane.worst_data_offset(offsets)


def test_seed_check_takes_the_named_seed_only():
    print("header seeds")
    lane.check_seed("* tt\n.option seed=1\n.temp 25\n")
    with pytest.raises(lane.LaneError):
        lane.check_seed("* tt\n.option seed=2\n")
    with pytest.raises(lane.LaneError):
        lane.check_seed("* tt\n.temp 25\n")


def test_interpolated_table_is_linear_between_codes_and_wraps():
    print("PI table from every fourth code")
    codes = list(range(0, 64, 4))
    delays = 100e-12 + np.array(codes) * 250e-12 / 64
    delays[3] += 2e-12
    table = model.interpolate_table(codes, delays)
    assert table.size == 64
    assert table[12] == pytest.approx(delays[3], abs=1e-15)
    assert table[14] == pytest.approx((delays[3] + delays[4]) / 2, abs=1e-15)
    # the last codes run up to code 0 one period later
    assert table[62] == pytest.approx((delays[15] + delays[0] + 250e-12) / 2, abs=1e-15)


def test_interpolated_table_garbled_input_fails():
    print("PI tables that do not rise, or hold a NaN")
    with pytest.raises(measure.MeasureError):
        model.interpolate_table([0, 4, 8], [10e-12, 5e-12, 20e-12])
    with pytest.raises(measure.MeasureError):
        model.interpolate_table([0, 4], [10e-12, np.nan])
    with pytest.raises(measure.MeasureError):
        model.interpolate_table([0], [10e-12])


class FakeContext:
    def __init__(self, folder):
        self.workdir = folder


def test_stalled_run_is_repeated_finer_and_other_errors_are_not(tmp_path, monkeypatch):
    print("a run that stalls until the finest step, then one that fails outright")
    steps = []

    def fake_run(context, name, body, **options):
        steps.append(body)
        folder = tmp_path / name
        folder.mkdir()
        (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.9e-10\n")
        if len(steps) < len(lane.TIME_STEPS):
            raise lane.spice.SpiceError("ngspice reported 'timestep too small'")
        return {}, folder

    monkeypatch.setattr(lane.spice, "run", fake_run)
    _, folder = lane.run_deck(FakeContext(tmp_path), "probe", "tran {TIME_STEP} 1n uic")
    assert steps == [f"tran {step} 1n uic" for step in lane.TIME_STEPS]
    assert lane.run_log(folder).is_file()
    assert folder.name == f"probe_{lane.TIME_STEPS[-1]}"

    def broken_run(context, name, body, **options):
        raise lane.spice.SpiceError("ngspice reported 'unknown subckt'")

    monkeypatch.setattr(lane.spice, "run", broken_run)
    with pytest.raises(lane.spice.SpiceError, match="unknown subckt"):
        lane.run_deck(FakeContext(tmp_path), "broken", "tran {TIME_STEP} 1n uic")


def phases_of(codes, fraction=300):
    return [code * lane.CODE_STEPS + fraction for code in codes]


@pytest.mark.parametrize("codes, expected", [
    ([63] * 48 + [0] * 16, 63),
    ([0] * 16 + [63] * 48, 63),
    ([63] * 16 + [0] * 48, 0),
    ([0] * 48 + [63] * 16, 0),
    ([62] * 20 + [63] * 20 + [0] * 20 + [1] * 4, 63),
    ([1] * 4 + [0] * 20 + [63] * 20 + [62] * 20, 63),
])
def test_tracking_code_straddling_the_wrap(codes, expected):
    print(f"tracking codes {codes[0]}..{codes[-1]} across the wrap")
    assert lane.tracking_code(phases_of(codes)) == expected


def test_tracking_code_is_the_mean_away_from_the_wrap():
    print("tracking codes 20 and 24, unequal shares")
    assert lane.tracking_code(phases_of([20] * 48 + [24] * 16)) == 21
    assert lane.tracking_code(phases_of([24] * 48 + [20] * 16)) == 23
    # only the last 64 words count
    assert lane.tracking_code(phases_of([40] * 100 + [10] * 64)) == 10


def test_tracking_code_garbled_input_fails():
    print("too few words, values outside the accumulator, fractions")
    with pytest.raises(lane.LaneError, match="fewer"):
        lane.tracking_code(phases_of([5] * 63))
    with pytest.raises(lane.LaneError, match="outside"):
        lane.tracking_code([70000] * 64)
    with pytest.raises(lane.LaneError, match="outside"):
        lane.tracking_code([-1] * 64)
    with pytest.raises(lane.LaneError, match="fractions"):
        lane.tracking_code([100.5] * 64)


def run_train(case, tmp_path):
    import subprocess
    import sys
    command = [sys.executable, "-m", "rowlock.lane", "train", "--case", str(lane.spice.ROOT / "tests" / "cases" / case),
               "--workdir", str(tmp_path)]
    return subprocess.run(command, cwd=lane.spice.ROOT, capture_output=True, text=True, timeout=600)


def test_lane_stops_on_a_slicer_beyond_the_trim_range(tmp_path):
    print("lane training with one slicer 90 mV below zero, past -7.5 LSB")
    result = run_train("train_slicer_beyond_range.json", tmp_path)
    print(result.stdout[-2000:])
    assert result.returncode == 1
    assert "cal_timeout" in result.stdout
    assert "pi_data_code" not in result.stdout


def test_lane_takes_the_codes_of_a_slicer_inside_the_range(tmp_path):
    print("the same lane with that slicer 60 mV below zero, inside the range")
    result = run_train("train_slicer_in_range.json", tmp_path)
    print(result.stdout[-2000:])
    assert result.returncode == 0
    assert "pi_data_code = " in result.stdout
    assert "e1 +6" in result.stdout


def test_anchored_table_moves_onto_the_measured_lag():
    print("a linear PI table moved onto a lag measured at code 0 and at code 16")
    table = 106e-12 + np.arange(64) * 250e-12 / 64
    moved = lane.anchored_table(table, 0, 110e-12)
    assert moved[0] == pytest.approx(110e-12, abs=1e-15)
    assert moved[63] - moved[0] == pytest.approx(table[63] - table[0], abs=1e-15)
    edge = lane.anchored_table(table, 16, 165e-12)
    assert edge[16] == pytest.approx(165e-12, abs=1e-15)
    assert edge[0] == pytest.approx(165e-12 - 62.5e-12, abs=1e-15)

    # a lag known modulo the 250 ps period moves the table by the short way
    late = lane.anchored_table(table, 32, 10e-12)
    assert late[32] == pytest.approx(260e-12, abs=1e-15)


def test_anchored_table_garbled_input_fails():
    print("anchoring a short table or one with a NaN")
    with pytest.raises(lane.LaneError):
        lane.anchored_table(np.arange(10) * 1e-12, 0, 0.0)
    table = np.arange(64) * 1e-12
    table[5] = np.nan
    with pytest.raises(lane.LaneError):
        lane.anchored_table(table, 0, 0.0)


def sweep_waves(levels_mv):
    time_axis = np.linspace(0, lane.OFFSET_SETTLE + 2e-9, 2001)
    waves = {}
    for name, (positive, negative) in lane.LEVEL_NODES.items():
        # a step before the sweep must not count
        before = np.where(time_axis < lane.OFFSET_SETTLE, 0.3, 0.0)
        waves[positive] = 0.5 + levels_mv[name] * 1e-3 / 2 + before
        waves[negative] = 0.5 - levels_mv[name] * 1e-3 / 2
    return time_axis, waves


def test_sweep_levels_average_each_differential_over_the_sweep():
    print("far end, pads and CTLE output held at known differentials")
    known = {"far_end": 10.0, "pads": -9.4, "ctle_out": 7.9}
    time_axis, waves = sweep_waves(known)
    levels = lane.sweep_levels(time_axis, waves, time_axis[-1])
    assert {name: value * 1e3 for name, value in levels.items()} == pytest.approx(known, abs=1e-6)


def test_sweep_levels_fail_on_a_missing_probe_or_no_samples():
    time_axis, waves = sweep_waves({"far_end": 10.0, "pads": 9.4, "ctle_out": 7.9})
    del waves["v(xlane.ctn)"]
    with pytest.raises(lane.LaneError):
        lane.sweep_levels(time_axis, waves, time_axis[-1])
    time_axis, waves = sweep_waves({"far_end": 10.0, "pads": 9.4, "ctle_out": 7.9})
    with pytest.raises(lane.LaneError):
        lane.sweep_levels(time_axis, waves, lane.OFFSET_SETTLE / 2)


# Decisions read through the words

UI = lane.UI
PERIOD = 2 * UI


def word_clocks(count=80, first=0.3e-9, spacing=UI / 2):
    """Rising edges of the four slicer clocks, with the edge clocks spacing after the data clocks"""
    data = first + PERIOD * np.arange(count)
    return {"d0": data, "d1": data + UI, "e0": data + spacing, "e1": data + UI + spacing}


def sweep_decision(time, crossing, signature):
    """Decision of a slicer that turns to ones at crossing during the trim sweep, then holds its signature codes"""
    windows = lane.signature_windows()
    for (start, stop), code in zip(windows, signature):
        if start <= time < stop:
            return int(code >= crossing)
    index = int((time - lane.OFFSET_SETTLE) // lane.OFFSET_HOLD)
    code = lane.TRIM_CODES[min(max(index, 0), len(lane.TRIM_CODES) - 1)]
    if time >= windows[-1][1]:
        code = signature[-1]
    return int(code >= crossing)


def transistor_words(clocks, crossings, lag, first_word=8, wired=None):
    """Words as the demultiplexer puts them out, lag clk_d edges after their newest d0

    Each pair holds d1 one UI before d0 (d1 on the clk_db edge before the
    clk_d edge), and each edge bit is taken at the edge clock after its data bit.
    wired names the slicer that drives each slicer's word lines, for a swap.
    """
    wired = wired or {slicer: slicer for slicer in lane.SLICERS}

    def decision(slicer, index):
        source = wired[slicer]
        return sweep_decision(clocks[source][index], crossings[source], lane.SIGNATURE_CODES[source])

    word_edges, words = [], {"dword": [], "eword": []}
    for newest in range(first_word, clocks["d0"].size - lag - 1, 4):
        word_edges.append(clocks["d0"][newest + lag] + 40e-12)
        data, edge = [], []
        for k in range(newest - 3, newest + 1):
            data += [decision("d1", k - 1), decision("d0", k)]
            edge += [decision("e1", k - 1), decision("e0", k)]
        words["dword"].append(data)
        words["eword"].append(edge)
    return np.array(word_edges), {bus: np.array(rows) for bus, rows in words.items()}


CROSSINGS = {"d0": -3, "d1": 2, "e0": -6, "e1": 5}


def sweep_words(lag):
    """Clocks, word edges and words of a trim sweep whose four slicers cross at unequal codes"""
    clocks = word_clocks()
    word_edges, words = transistor_words(clocks, CROSSINGS, lag)
    return clocks, word_edges, words


def test_slot_edges_place_d1_before_d0_and_each_edge_after_its_data():
    print("a word 5 clk_d edges after its newest d0: even slots on clk_db one UI early, edges half a UI later")
    clocks = word_clocks()
    word = clocks["d0"][20] + 40e-12
    edges = lane.slot_edges([word], clocks, lag=5)
    newest = clocks["d0"][15]
    expected_data = newest + (np.arange(8) - 7) * UI
    assert edges["dword"][0] == pytest.approx(expected_data, abs=1e-15)
    assert edges["eword"][0] == pytest.approx(expected_data + UI / 2, abs=1e-15)


@pytest.mark.parametrize("lag", [3, 6])
def test_word_crossings_match_the_pins_in_the_transistor_order(lag):
    print(f"four slicers crossing at unequal codes, words {lag} edges late")
    clocks, word_edges, words = sweep_words(lag)
    crossings = CROSSINGS
    edges = lane.slot_edges(word_edges, clocks, lag=lag)
    found = lane.word_crossings(words, edges)
    assert found == crossings
    assert lane.slot_errors(crossings, found) == 0


def test_swapped_slot_order_reads_the_other_slicer():
    print("a logic that takes the even bits for d0 reads d1's crossing in d0's place")
    clocks, word_edges, words = sweep_words(4)
    crossings = CROSSINGS
    swapped = {"dword": ("d0", "d1") * 4, "eword": ("e0", "e1") * 4}
    edges = lane.slot_edges(word_edges, clocks, lag=4, slicers=swapped)
    found = lane.word_crossings(words, edges, slicers=swapped)
    assert found["d0"] == crossings["d1"]
    assert all(found[slicer] != crossings[slicer] for slicer in crossings)
    assert lane.slot_errors(crossings, found) == 4


def test_wrong_lag_moves_the_codes():
    print("a lag two words off reads each crossing at another code")
    clocks, word_edges, words = sweep_words(4)
    crossings = CROSSINGS
    found = lane.word_crossings(words, lane.slot_edges(word_edges, clocks, lag=8))
    assert lane.slot_errors(crossings, found) > 0


def test_word_reading_fails_on_garbled_input():
    print("undecided bits, missing clocks, slots that name no slicer and too early a word")
    clocks, word_edges, words = sweep_words(4)
    crossings = CROSSINGS
    edges = lane.slot_edges(word_edges, clocks, lag=4)
    undecided = {bus: rows.copy() for bus, rows in words.items()}
    undecided["eword"][3, 2] = -1
    with pytest.raises(lane.LaneError, match="undecided"):
        lane.word_crossings(undecided, edges)
    with pytest.raises(lane.LaneError, match="e1"):
        lane.slot_edges(word_edges, {name: clocks[name] for name in ("d0", "d1", "e0")}, lag=4)
    with pytest.raises(lane.LaneError, match="four slicers"):
        lane.slot_edges(word_edges, clocks, lag=4, slicers={"dword": ("d0",) * 8, "eword": ("e0",) * 8})
    with pytest.raises(lane.LaneError, match="no clk_d edge"):
        lane.slot_edges([clocks["d0"][1] + 1e-12], clocks, lag=4)
    with pytest.raises(lane.LaneError, match="both sides"):
        lane.slot_errors(crossings, {"d0": 1})


def test_slots_before_the_start_are_left_out():
    print("slots sampled before the codes settle read as NaN and the rest still give the crossings")
    clocks, word_edges, words = sweep_words(4)
    crossings = CROSSINGS
    start = clocks["d0"][5] + 1e-12
    edges = lane.slot_edges(word_edges, clocks, lag=4, start=start)
    assert np.all(np.isnan(edges["dword"][0, :2])) and not np.any(np.isnan(edges["dword"][0, 2:]))
    assert np.isnan(edges["eword"][0, 0]) and not np.any(np.isnan(edges["eword"][0, 1:]))
    assert np.nanmin(edges["dword"]) >= start and np.nanmin(edges["eword"]) >= start
    garbled = {bus: rows.copy() for bus, rows in words.items()}
    garbled["dword"][0, 0] = -1
    assert lane.word_crossings(garbled, edges) == crossings


# Slicer signatures

def pin_signatures(clocks, crossings):
    windows = lane.signature_windows()
    return {slicer: lane.held_signature(
        clocks[slicer], [sweep_decision(time, crossings[slicer], lane.SIGNATURE_CODES[slicer])
                         for time in clocks[slicer]], windows) for slicer in lane.SLICERS}


def traced_slots(crossings, wired=None, lag=4, first=0.3e-9):
    clocks = word_clocks(first=first)
    word_edges, words = transistor_words(clocks, crossings, lag, wired=wired)
    edges = lane.slot_edges(word_edges, clocks, lag=lag)
    traced = lane.slot_slicers(pin_signatures(clocks, crossings),
                               lane.slot_signatures(words, edges, lane.signature_windows()))
    return traced, lane.word_crossings(words, edges)


def test_signature_windows_follow_the_sweep_and_each_slicer_has_its_own():
    print("two windows after the sweep, each a word and two margins long, four unequal signatures")
    windows = lane.signature_windows()
    assert windows[0][0] == pytest.approx(lane.OFFSET_SETTLE + 16 * lane.OFFSET_HOLD)
    assert all(stop - start - lane.TRIM_SETTLE - 2 * lane.SIGNATURE_MARGIN > 8 * UI for start, stop in windows)
    assert len(set(lane.SIGNATURE_CODES.values())) == 4
    schedules = lane.offset_schedules()
    first, steps = schedules["d1"]
    assert first == -8 and [code for _, code in steps[-2:]] == [7, -8]
    assert [time for time, _ in steps[-2:]] == pytest.approx([start for start, _ in windows])


def test_every_word_bit_traces_to_its_datasheet_slicer():
    print("words in the transistor order: each place carries the slicer that the datasheet names")
    traced, _ = traced_slots(CROSSINGS)
    assert traced == {bus: list(names) for bus, names in lane.WORD_SLICERS.items()}
    assert lane.slot_identity_errors(traced) == 0


@pytest.mark.parametrize("first, second", [("d1", "e1"), ("e0", "e1"), ("d0", "e0"), ("d0", "d1")])
def test_swap_of_two_slicers_that_cross_at_one_code_is_traced(first, second):
    print(f"{first} and {second} cross at the same code and their word lines are swapped")
    crossings = dict(CROSSINGS, **{first: -1, second: -1})
    wired = {slicer: slicer for slicer in lane.SLICERS}
    wired[first], wired[second] = second, first

    # Place the clock edges so that no swapped decision moves across a trim step, where the crossing
    # codes would see the swap by its timing
    traced, found = traced_slots(crossings, wired, first=0.46e-9)
    assert lane.slot_errors(crossings, found) == 0
    assert lane.slot_identity_errors(traced) == 8
    places = [index for index, name in enumerate(lane.WORD_SLICERS["dword"] + lane.WORD_SLICERS["eword"])
              if name == first]
    assert all((traced["dword"] + traced["eword"])[index] == second for index in places)


def test_stuck_or_mixed_bits_trace_to_another_or_no_slicer():
    print("a d1 place stuck at one reads as d0, a place that flips inside a window as none")
    clocks = word_clocks()
    word_edges, words = transistor_words(clocks, CROSSINGS, 4)
    edges = lane.slot_edges(word_edges, clocks, lag=4)
    windows = lane.signature_windows()
    words["dword"][:, 0] = 1
    start, stop = windows[1]
    counts = [np.count_nonzero((edges["eword"][:, place] >= start + lane.TRIM_SETTLE + UI)
                               & (edges["eword"][:, place] <= stop - UI)) for place in range(8)]
    place = int(np.argmax(counts))
    assert counts[place] >= 2
    inside = np.flatnonzero((edges["eword"][:, place] >= start + lane.TRIM_SETTLE + UI)
                            & (edges["eword"][:, place] <= stop - UI))
    words["eword"][inside[0], place] ^= 1
    traced = lane.slot_slicers(pin_signatures(clocks, CROSSINGS), lane.slot_signatures(words, edges, windows))
    assert traced["dword"][0] == "d0" and traced["eword"][place] is None
    assert lane.slot_identity_errors(traced) == 2


def test_signatures_fail_on_missing_or_garbled_input():
    print("a slicer missing at the pins, a pin signature against its codes, undecided bits, no decisions")
    clocks = word_clocks()
    pins = pin_signatures(clocks, CROSSINGS)
    windows = lane.signature_windows()
    with pytest.raises(lane.LaneError, match="needed at the pins"):
        lane.slot_slicers({slicer: pins[slicer] for slicer in ("d0", "d1", "e0")}, {})
    with pytest.raises(lane.LaneError, match="not that of its trim codes"):
        lane.slot_slicers(dict(pins, e1=(1, 0)), {})
    with pytest.raises(lane.LaneError, match="every signature window"):
        lane.slot_slicers(dict(pins, e1=(0, None)), {})
    with pytest.raises(lane.LaneError, match="undecided"):
        lane.held_signature(clocks["d0"], np.full(clocks["d0"].size, 2), windows)
    with pytest.raises(lane.LaneError, match="one decision for each"):
        lane.held_signature(clocks["d0"], [1, 0], windows)
    assert lane.held_signature(clocks["d0"][:4], [1, 1, 1, 1], windows) == (None, None)
    with pytest.raises(lane.LaneError, match="every place"):
        lane.slot_identity_errors({"dword": ["d1"] * 8})


# Code register clocks

def register_clock(first_rise, time):
    return np.where((time >= first_rise) & (((time - first_rise) % 2e-9) < 1e-9), 0.7, 0.0)


@pytest.mark.parametrize("data_rise, edge_rise", [(1.45e-9, 1.2e-9), (1.2e-9, 1.45e-9)])
def test_codes_settle_after_the_later_half_takes_its_code(data_rise, edge_rise):
    print(f"code clocks first rise at {data_rise * 1e9:.2f} and {edge_rise * 1e9:.2f} ns")
    time = np.arange(0, 6e-9, 1e-12)
    settled = lane.codes_settled(time, [register_clock(data_rise, time), register_clock(edge_rise, time)], 0.7)
    assert settled == pytest.approx(1.45e-9 + lane.CODE_SETTLE, abs=2e-12)


def test_codes_settle_after_the_first_edge_that_the_reset_lets_load():
    time = np.arange(0, 6e-9, 1e-12)
    glitch = np.where((time > 0.22e-9) & (time < 0.26e-9), 0.7, 0.0)
    data, edge = register_clock(1.2e-9, time), register_clock(1.7e-9, time) + glitch
    settled = lane.codes_settled(time, [data, edge], 0.7)
    assert settled == pytest.approx(1.7e-9 + lane.CODE_SETTLE, abs=2e-12)


def test_codes_never_settle_without_a_register_clock():
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(lane.LaneError):
        lane.codes_settled(time, [register_clock(1.2e-9, time), np.zeros_like(time)], 0.7)
    with pytest.raises(lane.LaneError):
        lane.codes_settled(time, [], 0.7)


# Word capture at clk_word

def word_waves(first_move):
    """clk_word toggling every 1 ns from 1 ns, and every word bit moving first_move after each toggle"""
    time = np.arange(0, 8e-9, 1e-12)
    waves = {"v(clk_word)": np.where(((time - 1e-9) % 2e-9 < 1e-9) & (time >= 1e-9), 0.7, 0.0)}
    level = np.floor((time - first_move) / 1e-9) % 2 * 0.7
    for bus in lane.WORD_SLICERS:
        for bit in range(8):
            waves[f"v({bus}{bit})"] = np.where(time >= 1e-9 + first_move, level, 0.0)
    return time, waves


@pytest.mark.parametrize("first_move", [300e-12, 700e-12])
def test_word_capture_margins_of_a_known_offset(first_move):
    print(f"word bits move {first_move * 1e12:.0f} ps after each clk_word edge")
    time, waves = word_waves(first_move)
    setup, hold = lane.word_capture_margins(time, waves, 0.7, 1.5e-9)
    assert hold == pytest.approx(first_move, abs=3e-12)
    assert setup == pytest.approx(1e-9 - first_move, abs=3e-12)


def test_word_capture_margins_fail_without_a_clock():
    time, waves = word_waves(300e-12)
    waves["v(clk_word)"] = np.zeros_like(time)
    with pytest.raises(Exception):
        lane.word_capture_margins(time, waves, 0.7, 1.5e-9)


# Capture flop loads on the word bits

def test_every_word_bit_carries_both_capture_flops():
    print("checking the capture flop loads on dword and eword")
    stand_ins = lane.subckt_bodies(lane.LOAD_PINS.read_text())
    loads = [line.split() for line in lane.load_flops().splitlines() if line.startswith("X")]
    for bus in lane.WORD_SLICERS:
        for bit in range(8):
            targets = sorted(fields[-1] for fields in loads if fields[1] == f"{bus}{bit}")
            assert targets == ["flop_d_stage", "flop_pins"], f"{bus}{bit}"
    assert all(fields[-1] in stand_ins for fields in loads)


def test_second_capture_flop_runs_on_clk_word_and_its_complement():
    lines = lane.load_flops().splitlines()
    sources = {line.split()[1]: line.split("V=")[1] for line in lines if line.startswith("B")}
    second = [line.split() for line in lines if line.endswith("flop_d_stage")]
    assert second
    for fields in second:
        assert sources[fields[2]] == "v(clk_word)"
        assert sources[fields[3]] == "v(vddl)-v(clk_word)"


def test_no_stand_in_device_has_drain_and_source_on_one_node():
    print("checking the stand-in devices for a drain tied to their source")
    for name, body in lane.subckt_bodies(lane.LOAD_PINS.read_text()).items():
        for line in body:
            fields = line.split()
            if fields[0][0].upper() == "N":
                assert fields[1] != fields[3], f"{name}: {line}"


def subckt_ports(text, name):
    """Port names of one subcircuit, continuation lines included"""
    lines = text.replace("\n+", " ").splitlines()
    header = next(line for line in lines if line.startswith(f".subckt {name} "))
    return header.split()[2:]


def instance_nets(text, instance):
    lines = text.replace("\n+", " ").splitlines()
    return next(line for line in lines if line.startswith(f"{instance} ")).split()[1:-1]


def test_lane_divider_pins_meet_the_pi_clocks_and_register():
    print("the divider's clk pin is on clk_d, clk_e on the edge PI's clk_e, and its code clocks on the register's")
    from rowlock import spice
    top = (spice.ROOT / "circuits" / "top" / "rowlock_lane.spice").read_text()
    divider = dict(zip(subckt_ports((spice.ROOT / "circuits" / "clkdiv.spice").read_text(), "clkdiv"),
                       instance_nets(top, "Xdiv")))
    register = dict(zip(subckt_ports((spice.ROOT / "circuits" / "coderegister.spice").read_text(), "coderegister"),
                        instance_nets(top, "Xcodes")))
    buffer_ports = subckt_ports((spice.ROOT / "circuits" / "clkbuf.spice").read_text(), "clkbuf")
    edge_buffer = dict(zip(buffer_ports, instance_nets(top, "Xbufe")))
    data_buffer = dict(zip(buffer_ports, instance_nets(top, "Xbufd")))
    assert divider["clk"] == data_buffer[buffer_ports[2]] == "clk_d"
    assert divider["clk_e"] == edge_buffer[buffer_ports[2]] == "clk_e"
    assert divider["clk_code_d"] == register["clk_code_d"]
    assert divider["clk_code_e"] == register["clk_code_e"]
