"""Study tables"""

import json

import pytest

from rowlock import studies

LOG = """[blocks] corner tt, 3 workers
ctle_peaking_db = 6.12
slicer_resolve_ps = 33.0
a line = with words
pi_step_changes = 64
slicer_resolve_ps = 34.5
"""


def test_figures_are_read_by_name_and_the_last_value_kept():
    print("a bench log with a repeated figure and a line of words")
    figures = studies.read_figures(LOG)
    assert figures == {"ctle_peaking_db": 6.12, "slicer_resolve_ps": 34.5, "pi_step_changes": 64.0}


def test_garbled_values_are_not_figures():
    print("a value that is not a number")
    assert studies.read_figures("eye_width_ui = wide\nerrors = 0\n") == {"errors": 0.0}


def write_run(root, name, places, commit="abc", changed=(), logs=None):
    folder = root / name
    for bench in studies.BENCHES:
        for place in places:
            run = folder / "signoff" / "spec" / bench / place
            run.mkdir(parents=True)
            text = (logs or {}).get((bench, place), f"{bench}_figure = {len(place)}\ncpu_minutes = 2\n")
            (run / "command.log").write_text(text)
    (folder / "signoff" / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| eye | at least 60 | 90 | mV | ss | 90 | 90 | met on the schematic |\n")
    record = {"name": name, "command": "signoff sim", "commit": commit, "changed": list(changed), "returncode": 0,
              "bench_cpu_minutes": 4.0, "wall_minutes": 1.0, "date": "today"}
    (folder / "run.json").write_text(json.dumps(record))
    return folder


def two_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "STUDY_ROOT", tmp_path)
    write_run(tmp_path, "baseline", ["tt"])
    return write_run(tmp_path, "wscale2", ["tt_wscale_2.0"])


def test_table_holds_every_run_side_by_side(tmp_path, monkeypatch):
    print("a baseline at three corners and a doubled-load run at three corners")
    monkeypatch.setattr(studies, "STUDY_ROOT", tmp_path)
    write_run(tmp_path, "baseline", ["tt", "ss", "ff"])
    write_run(tmp_path, "wscale2", ["tt_wscale_2.0", "ss_wscale_2.0", "ff_wscale_2.0"],
              logs={("lane", "ss_wscale_2.0"): f"Traceback\nLaneError: the eye is closed, see "
                                                f"{studies.spice.ROOT}/build/lane.log\n"})
    path = studies.write_table("wireload", tmp_path / "wireload.md")
    text = path.read_text()
    assert "| blocks.blocks_figure | 2 | 2 | 2 | 13 | 13 | 13 |" in text
    assert "Run wscale2 at ss_wscale_2.0 failed, no figures: LaneError: the eye is closed, see build/lane.log" in text
    assert str(studies.spice.ROOT) not in text
    assert text.count("met on the schematic") == 2
    assert "commit abc." in text


def test_cpu_of_a_run_sums_its_benches(tmp_path):
    print("two benches at two places, 2 CPU-minutes each")
    folder = write_run(tmp_path, "baseline", ["tt", "ss"])
    assert studies.bench_cpu_seconds(folder / "signoff") == pytest.approx(8 * 60)


def test_runs_of_different_trees_fail(tmp_path, monkeypatch):
    print("a baseline and a doubled-load run from different commits")
    monkeypatch.setattr(studies, "STUDY_ROOT", tmp_path)
    write_run(tmp_path, "baseline", ["tt"], commit="abc")
    write_run(tmp_path, "wscale2", ["tt_wscale_2.0"], commit="def")
    with pytest.raises(studies.StudyError, match="different trees"):
        studies.write_table("wireload", tmp_path / "wireload.md")


def test_runs_name_the_paths_that_differed(tmp_path, monkeypatch):
    print("both runs made with the same two files changed, then one with a different set")
    monkeypatch.setattr(studies, "STUDY_ROOT", tmp_path)
    write_run(tmp_path, "baseline", ["tt"], changed=["circuits/pi.spice", "rowlock/lane.py"])
    write_run(tmp_path, "wscale2", ["tt_wscale_2.0"], changed=["circuits/pi.spice", "rowlock/lane.py"])
    text = studies.write_table("wireload", tmp_path / "wireload.md").read_text()
    assert "commit abc with uncommitted changes to circuits/pi.spice, rowlock/lane.py." in text
    write_run(tmp_path, "wscale2", ["tt_wscale_3.0"], changed=["circuits/pi.spice"])
    with pytest.raises(studies.StudyError, match="different trees"):
        studies.write_table("wireload", tmp_path / "wireload.md")


def test_a_record_without_the_changed_paths_fails(tmp_path, monkeypatch):
    print("an old record that only says whether the tree differed")
    folder = two_runs(tmp_path, monkeypatch)
    record = json.loads((folder / "run.json").read_text())
    record["changed"] = True
    (folder / "run.json").write_text(json.dumps(record))
    with pytest.raises(studies.StudyError, match="must list the paths"):
        studies.write_table("wireload", tmp_path / "wireload.md")


def test_missing_run_fails(tmp_path, monkeypatch):
    print("a study whose runs were never made")
    monkeypatch.setattr(studies, "STUDY_ROOT", tmp_path)
    with pytest.raises(studies.StudyError, match="run the study first"):
        studies.write_table("cross", tmp_path / "cross.md")


def test_run_without_a_row_table_fails(tmp_path, monkeypatch):
    print("a run whose signoff table is missing")
    folder = two_runs(tmp_path, monkeypatch)
    (folder / "signoff" / "spec" / "table.md").unlink()
    with pytest.raises(studies.StudyError, match="table.md is missing"):
        studies.write_table("wireload", tmp_path / "wireload.md")


def test_crossed_runs_move_the_named_values():
    print("the commands of the crossed corners")
    assert studies.sim_command("fast_hot_low", "out")[-4:] == ["--at", "vdd=0.665", "--at", "temp=125"]
    assert "--corner" in studies.sim_command("slow_cold", "out")
    assert studies.sim_command("slow_cold", "out")[studies.sim_command("slow_cold", "out").index("--corner") + 1] == "ss"


BLOCKS_TT = ("slicer_trim_lsb_mv = 10.24\nctle_offset_sigma_mv = 10.41\nslicer_offset_sigma_mv = 13.94\n"
             "offset_sigma_combined_mv = 17.4\ntrim_range_sigma = 4.121\nmodel_cal_timeout_fraction = 0.002\n"
             "cal_gate_ohms = 886.6\npi_data_pair_spacing_ps = 7.611\npi_edge_pair_spacing_ps = -5.941\n"
             "cpu_minutes = 30\n")
LANE_TT = "model_offset_d0_ui = -0.035\nmodel_offset_d1_ui = 0.033\ncpu_minutes = 12\n"


def test_wireload_table_gives_calibration_and_sampling_by_corner(tmp_path, monkeypatch):
    print("a baseline with figures at tt alone and a doubled-load run with a lane that failed at tt")
    monkeypatch.setattr(studies, "STUDY_ROOT", tmp_path)
    write_run(tmp_path, "baseline", ["tt", "ss"], logs={("blocks", "tt"): BLOCKS_TT, ("lane", "tt"): LANE_TT})
    write_run(tmp_path, "wscale2", ["tt_wscale_2.0"],
              logs={("blocks", "tt_wscale_2.0"): BLOCKS_TT.replace("10.24", "5.82"),
                    ("lane", "tt_wscale_2.0"): "Traceback\nLaneError: no eye\n"})
    text = studies.write_table("wireload", tmp_path / "wireload.md").read_text()
    baseline = text.split("## Calibration and sampling, baseline")[1].split("## Calibration and sampling, wscale2")[0]
    doubled = text.split("## Calibration and sampling, wscale2")[1]
    assert "| Trim LSB (mV) (`blocks.slicer_trim_lsb_mv`) | 10.24 | missing | missing |" in baseline
    assert "(`blocks.model_cal_timeout_fraction`) | 0.002 | missing | missing |" in baseline
    assert "(`lane.model_offset_d0_ui`) | -0.035 | missing | missing |" in baseline
    assert "(`lane.model_offset_d1_ui`) | +0.033 | missing | missing |" in baseline
    assert "(`blocks.pi_edge_pair_spacing_ps`) | -5.941 | missing | missing |" in baseline
    assert "| Trim LSB (mV) (`blocks.slicer_trim_lsb_mv`) | 5.82 | missing | missing |" in doubled
    assert "(`lane.model_offset_d0_ui`) | missing | missing | missing |" in doubled
    assert "| 0 |" not in doubled.replace("| 0.", "")


def test_the_crossed_table_holds_no_calibration_section(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "STUDY_ROOT", tmp_path)
    for name in studies.STUDIES["cross"]["runs"]:
        write_run(tmp_path, name, ["tt"])
    assert "Calibration and sampling" not in studies.write_table("cross", tmp_path / "cross.md").read_text()


OFFSETS_LOG = """[lane] d0: turns at code -2 quiet and -2 driven
far_end_mv = 10
pads_moved_mv = 8.55
ctle_out_dc_share = 0.7618
share_d1 = 1.0242
far_end_limit_mv = 6.564
cpu_minutes = 8.8
"""


def write_calibration(root, log=OFFSETS_LOG, changed=()):
    folder = root / "calibration"
    folder.mkdir(parents=True)
    (folder / "offsets.log").write_text(log)
    record = {"name": "calibration", "command": "python3 -m rowlock.lane offsets --corner tt", "commit": "abc",
              "changed": list(changed), "returncode": 0, "blocks_log": "a blocks log", "date": "today"}
    (folder / "run.json").write_text(json.dumps(record))


def test_calibration_table_gives_the_shares_and_the_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "CALIBRATION_ROOT", tmp_path / "calibration")
    write_calibration(tmp_path)
    text = studies.write_calibration_table(tmp_path / "calibration.md").read_text()
    assert "(`far_end_limit_mv`) | 6.564 |" in text
    assert "(`ctle_out_dc_share`) | 0.7618 |" in text
    assert "(`share_e0`) | missing |" in text
    assert "- d0: turns at code -2 quiet and -2 driven" in text
    assert "commit abc." in text


def test_calibration_table_fails_without_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "CALIBRATION_ROOT", tmp_path / "calibration")
    with pytest.raises(studies.StudyError):
        studies.write_calibration_table(tmp_path / "calibration.md")
    write_calibration(tmp_path)
    (tmp_path / "calibration" / "offsets.log").unlink()
    with pytest.raises(studies.StudyError):
        studies.write_calibration_table(tmp_path / "calibration.md")


def test_calibration_run_fails_without_a_blocks_log(tmp_path):
    with pytest.raises(studies.StudyError):
        studies.run_calibration(tmp_path / "missing.log")


def test_a_run_of_this_commit_is_adopted_with_its_command(tmp_path, monkeypatch):
    print("a whole signoff run at tt, ss and ff adopted as the baseline, with other benches beside it")
    source = write_run(tmp_path / "elsewhere", "release", ["tt", "ss", "ff"]) / "signoff"
    (source / "spec" / "logic" / "tt").mkdir(parents=True)
    (source / "spec" / "logic" / "tt" / "command.log").write_text("cpu_minutes = 50\n")
    monkeypatch.setattr(studies, "STUDY_ROOT", tmp_path / "studies")
    monkeypatch.setattr(studies, "commit_state", lambda root=None: ("abc", []))
    record = studies.adopt_study("baseline", source, "signoff run signoff/rowlock.toml --release", 1)
    assert record["command"] == "signoff run signoff/rowlock.toml --release"
    assert record["returncode"] == 1
    assert record["bench_cpu_minutes"] == pytest.approx(12.0)
    assert (tmp_path / "studies" / "baseline" / "signoff" / "spec" / "table.md").is_file()
    assert studies.read_record(tmp_path / "studies" / "baseline")["commit"] == "abc"


def test_an_adopted_run_must_match_the_tree_and_the_corners(tmp_path, monkeypatch):
    print("a run of another commit, a run short of a corner, and a run at moved values")
    source = write_run(tmp_path / "elsewhere", "release", ["tt", "ss"]) / "signoff"
    monkeypatch.setattr(studies, "STUDY_ROOT", tmp_path / "studies")
    with pytest.raises(studies.StudyError, match="no blocks run at ff"):
        studies.adopt_study("baseline", source, "signoff run", 0)
    for corner in ("ff",):
        for bench in studies.BENCHES:
            (source / "spec" / bench / corner).mkdir(parents=True)
            (source / "spec" / bench / corner / "command.log").write_text("cpu_minutes = 1\n")
    states = {str(source.resolve()): ("def", [])}
    monkeypatch.setattr(studies, "commit_state", lambda root=None: states.get(str(root), ("abc", [])))
    with pytest.raises(studies.StudyError, match="commit def"):
        studies.adopt_study("baseline", source, "signoff run", 0)
    with pytest.raises(studies.StudyError, match="locked corners"):
        studies.adopt_study("wscale2", source, "signoff run", 0)


def test_adopt_command_line_passes_the_command_through(monkeypatch):
    print("the adopt verb's --command names the run, not the verb")
    seen = []
    monkeypatch.setattr(studies, "adopt_study", lambda *args: seen.append(args))
    assert studies.main(["adopt", "baseline", "--from", "elsewhere", "--command", "signoff run", "--exit", "1"]) == 0
    assert seen == [("baseline", "elsewhere", "signoff run", 1)]


# Clock pair study

def seed_codes(median, high, low):
    """64 code spacings with the given median, most positive and most negative code"""
    return [high, low] + [median] * 62


def test_sign_statistics_pass_a_centred_pair_that_the_worst_code_fails():
    print("ten seeds within 1.5 ps of zero, five with their worst code late and five early")
    seeds = [seed_codes(0.0, 1.5, -1.4)] * 5 + [seed_codes(0.0, 1.4, -1.5)] * 5
    figures = studies.sign_statistics(seeds)
    sigma = (10 * 0.05 ** 2 / 9) ** 0.5
    assert figures["seeds"] == 10
    assert figures["median_mean"] == 0.0 and figures["median_sigma"] == 0.0
    assert figures["positive_mean"] == pytest.approx(1.45)
    assert figures["positive_sigma"] == pytest.approx(sigma)
    assert figures["positive_high"] == pytest.approx(1.45 + 3 * sigma)
    assert figures["negative_mean"] == pytest.approx(-1.45)
    assert figures["negative_low"] == pytest.approx(-1.45 - 3 * sigma)
    assert figures["above_median"] == 1.5 and figures["below_median"] == -1.5
    assert figures["positive_high"] < 4.0 and figures["negative_low"] > -4.0
    worst = studies.spacing_statistics([1.5] * 5 + [-1.5] * 5)
    assert worst["high"] > 4.0 and worst["low"] < -4.0


@pytest.mark.parametrize("reverse", [False, True])
def test_sign_statistics_of_unequal_seeds_in_either_order(reverse):
    print("one seed with median 2, codes at +5 and -1, one with median -1, codes at +1 and -6, "
          + ("reversed" if reverse else "in order"))
    seeds = [seed_codes(2.0, 5.0, -1.0), seed_codes(-1.0, 1.0, -6.0)]
    if reverse:
        seeds = [list(reversed(codes)) for codes in reversed(seeds)]
    figures = studies.sign_statistics(seeds)
    assert figures["median_mean"] == pytest.approx(0.5)
    assert figures["median_sigma"] == pytest.approx(4.5 ** 0.5)
    assert figures["positive_mean"] == pytest.approx(3.0)
    assert figures["positive_sigma"] == pytest.approx(8 ** 0.5)
    assert figures["positive_high"] == pytest.approx(3.0 + 3 * 8 ** 0.5)
    assert figures["negative_mean"] == pytest.approx(-3.5)
    assert figures["negative_sigma"] == pytest.approx(12.5 ** 0.5)
    assert figures["negative_low"] == pytest.approx(-3.5 - 3 * 12.5 ** 0.5)
    assert figures["above_median"] == pytest.approx(3.0)
    assert figures["below_median"] == pytest.approx(-5.0)


@pytest.mark.parametrize("seeds", [[], [seed_codes(0.0, 1.0, -1.0)], "abc", None,
                                   [seed_codes(0.0, 1.0, -1.0), seed_codes(0.0, float("nan"), -1.0)],
                                   [seed_codes(0.0, 1.0, -1.0), seed_codes(0.0, 1.0, -1.0)[:63]],
                                   [seed_codes(0.0, 1.0, -1.0), [seed_codes(0.0, 1.0, -1.0)]],
                                   [seed_codes(0.0, 1.0, -1.0), "1" * 64],
                                   [seed_codes(0.0, 1.0, -1.0), ["x"] * 64]])
def test_sign_statistics_garbled_input_fails(seeds):
    with pytest.raises(studies.StudyError):
        studies.sign_statistics(seeds)


def test_spacing_statistics_known_answer():
    print("spacings of 1, 3 and -2 ps")
    figures = studies.spacing_statistics([1.0, 3.0, -2.0])
    assert figures["mean"] == pytest.approx(2.0 / 3.0)
    assert figures["sigma"] == pytest.approx(2.5166114784, rel=1e-9)
    assert figures["worst"] == 3.0
    assert figures["high"] == pytest.approx(2.0 / 3.0 + 3 * 2.5166114784, rel=1e-9)


def test_spacing_statistics_worst_keeps_its_sign_in_either_order():
    assert studies.spacing_statistics([2.0, -5.0])["worst"] == -5.0
    assert studies.spacing_statistics([-5.0, 2.0])["worst"] == -5.0


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], "abc"])
def test_spacing_statistics_garbled_input_fails(values):
    with pytest.raises((studies.StudyError, ValueError)):
        studies.spacing_statistics(values)


def pairs_record():
    return {"corner": "ss", "seeds": 2, "workers": 2, "commit": "abc", "changed": [], "date": "2026-12-21 15:00",
            "spacings": {"data": [1.0, -3.0], "edge": [2.0, 2.5]},
            "codes": {"data": [seed_codes(0.0, 1.0, -0.5), seed_codes(-1.0, 0.0, -3.0)],
                      "edge": [seed_codes(1.0, 2.0, 0.0), seed_codes(2.0, 2.5, 1.0)]}}


def test_pairs_table_lists_every_seed_and_the_statistics(tmp_path):
    text = studies.write_pairs_table(pairs_record(), tmp_path / "pairs.md").read_text()
    assert "| 2 | -3.00 | +2.50 |" in text
    assert "| Worst seed | -3.00 | +2.50 |" in text
    assert "--seeds 2" in text and "commit abc" in text


def test_pairs_table_gives_each_sign_on_its_own(tmp_path):
    print("data pair seeds with medians 0 and -1 ps, edge pair seeds with medians 1 and 2 ps")
    text = studies.write_pairs_table(pairs_record(), tmp_path / "pairs.md").read_text()
    assert "| Seed median, mean | -0.50 | +1.50 |" in text
    assert "| Most positive code, mean | +0.50 | +2.25 |" in text
    assert "| Most negative code, mean | -1.75 | +0.50 |" in text
    assert "| Largest code below its seed's median | -2.00 | -1.00 |" in text


def test_pairs_table_fails_without_the_code_spacings(tmp_path):
    record = pairs_record()
    del record["codes"]
    with pytest.raises(studies.StudyError, match="each code"):
        studies.write_pairs_table(record, tmp_path / "pairs.md")


def test_commit_state_keeps_the_first_changed_path_whole(tmp_path):
    print("a work tree with one file changed after its commit")
    import subprocess
    run = lambda *args: subprocess.run(["git", *args], cwd=tmp_path, check=True, capture_output=True)
    run("init", "-q")
    (tmp_path / "rowlock").mkdir()
    (tmp_path / "rowlock" / "studies.py").write_text("a\n")
    run("add", ".")
    run("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-qm", "first")
    (tmp_path / "rowlock" / "studies.py").write_text("b\n")
    commit, changed = studies.commit_state(tmp_path)
    assert len(commit) == 12 and changed == ["rowlock/studies.py"]


# Far-end study

def test_far_end_conditions_are_the_corners_and_the_four_crossings():
    conditions = studies.far_end_conditions()
    assert list(conditions) == ["tt", "ss", "ff", "slow_cold", "fast_hot_low", "passives_low", "passives_high"]
    assert conditions["tt"] == ("tt", {})
    assert conditions["slow_cold"] == ("ss", {"temp": -40.0})
    assert conditions["fast_hot_low"] == ("ff", {"vdd": 0.665, "temp": 125.0})
    assert conditions["passives_high"] == ("ff", {"rscale": 1.2, "cscale": 1.2})


def test_crossing_values_fail_on_a_garbled_item():
    with pytest.raises(studies.StudyError):
        studies.crossing_values(["temp=cold"])


def far_end_record(limits):
    conditions = {name: {"corner": corner, "at": at} for name, (corner, at) in studies.far_end_conditions().items()
                  if name in limits}
    figures = {name: {"ctle_out_dc_share": 0.76, "rule_residual_mv": 6.0 + index, "rule_residual_code": -3,
                      "far_end_limit_mv": limit}
               for index, (name, limit) in enumerate(limits.items())}
    return {"command": "python3 -m rowlock.studies far-end --workers 2", "commit": "abc1234def56", "changed": [],
            "returncode": 0, "workers": 2, "far_end_mv": 10.0, "tail": 1e-6, "decisions": 64, "cpu_minutes": 9.4,
            "wall_minutes": 5.0, "date": "today", "conditions": conditions, "figures": figures}


@pytest.mark.parametrize("limits", [{"tt": 4.5, "ss": 4.2, "slow_cold": 3.1},
                                    {"slow_cold": 3.1, "ss": 4.2, "tt": 4.5}])
def test_far_end_table_names_the_smallest_limit_in_either_order(tmp_path, monkeypatch, limits):
    from rowlock import datasheet

    monkeypatch.setattr(studies, "FAR_END_ROOT", tmp_path)
    (tmp_path / "run.json").write_text(json.dumps(far_end_record(limits)))
    text = studies.write_far_end_table(tmp_path / "far_end.md").read_text()
    assert "falls at slow_cold (ss, temp -40)" in text
    residual = 6.0 + list(limits).index("slow_cold")
    assert f"| Residual that the rule leaves there (mV) (`smallest_limit_residual_mv`) | {residual:.3f} |" in text
    assert "| Condition | Corner | vdd (V) |" in text and "| slow_cold | ss | 0.665 | -40 | 1.2 | 1.2 |" in text
    assert "| Code that the rule keeps there | -3 | -3 | -3 |" in text
    assert datasheet.study_figure("far_end", "smallest_far_end_limit_mv", tmp_path) == \
        "3.1 (far_end study at commit abc1234def56)"


def test_far_end_table_fails_without_a_run_or_with_a_condition_short(tmp_path, monkeypatch):
    monkeypatch.setattr(studies, "FAR_END_ROOT", tmp_path)
    with pytest.raises(studies.StudyError, match="run the study first"):
        studies.write_far_end_table(tmp_path / "far_end.md")
    record = far_end_record({"tt": 4.5, "ss": 4.2})
    del record["figures"]["ss"]
    (tmp_path / "run.json").write_text(json.dumps(record))
    with pytest.raises(studies.StudyError, match="each of its conditions"):
        studies.write_far_end_table(tmp_path / "far_end.md")


# Mismatch contribution study

SMALL_NETLIST = """* Small cells
.subckt sel a y vdd vss fins=1
Na y a vss vss nmos_slvt l=20n nfin={fins} delvtrand={agauss(0,8m,1)*mismatch} $ slvt
Nb y a vdd vdd pmos_slvt l=20n nfin={fins} delvtrand={agauss(0,8m,1)*mismatch}
.ends sel

.subckt leg in mix vdd vss
Np mix in vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch} $ into sel, one fin
.ends leg

.subckt top in out
+ vdd vss
Ninv mid in vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*mismatch}
Xsel_leg0 mid s0 vdd vss sel fins=2 $ two fins into the sel leg
Xsel_fold in s1 vdd vss sel
Xleg0 s0 out vdd vss leg
Cw_mid mid vss {0.15f*cscale*wscale}
.ends top
"""
SMALL_ORDER = ["top/Ninv", "top/Xsel_leg0/Na", "top/Xsel_leg0/Nb", "top/Xsel_fold/Na", "top/Xsel_fold/Nb",
               "top/Xleg0/Np"]


def kept_draws(text):
    devices = studies.mismatch_devices(text, ["top"])
    assert [path for path, _ in devices] == SMALL_ORDER
    return [path for path, on in devices if on]


def test_small_netlist_expands_in_order_with_every_draw():
    print("a top cell with an inverter, two selects and a leg")
    assert studies.top_cells(SMALL_NETLIST) == ["top"]
    assert kept_draws(SMALL_NETLIST) == SMALL_ORDER


def test_an_instance_rule_keeps_the_draws_below_that_instance_alone():
    print("the leg select kept, the fold select placed from the same cell switched off")
    switched = studies.switch_mismatch(SMALL_NETLIST, (("top", "Xsel_leg*"),))
    assert kept_draws(switched) == ["top/Xsel_leg0/Na", "top/Xsel_leg0/Nb"]
    assert "Xsel_leg0 mid s0 vdd vss sel_mismatch fins=2 $ two fins into the sel leg" in switched
    assert "Xsel_fold in s1 vdd vss sel\n" in switched
    assert "Ninv mid in vss vss nmos_lvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*0}" in switched
    assert "Np mix in vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0,8m,1)*0} $ into sel, one fin" in switched
    assert ".subckt sel_mismatch a y vdd vss fins=1" in switched and ".ends sel_mismatch" in switched
    assert "Cw_mid mid vss {0.15f*cscale*wscale}" in switched and "+ vdd vss" in switched


def test_a_device_rule_keeps_that_device_wherever_its_cell_is_placed():
    assert kept_draws(studies.switch_mismatch(SMALL_NETLIST, (("leg", "*"),))) == ["top/Xleg0/Np"]
    assert kept_draws(studies.switch_mismatch(SMALL_NETLIST, (("top", "Ninv"),))) == ["top/Ninv"]
    assert kept_draws(studies.switch_mismatch(SMALL_NETLIST, (("sel", "N*"),))) == SMALL_ORDER[1:5]
    assert kept_draws(studies.switch_mismatch(SMALL_NETLIST, ())) == []
    assert "sel_mismatch" not in studies.switch_mismatch(SMALL_NETLIST, (("sel", "N*"),))


def test_every_rule_at_once_gives_back_every_draw():
    rules = (("top", "Ninv"), ("top", "Xsel_*"), ("leg", "*"))
    switched = studies.switch_mismatch(SMALL_NETLIST, rules)
    assert kept_draws(switched) == SMALL_ORDER
    assert "Xsel_fold in s1 vdd vss sel_mismatch\n" in switched
    assert "{agauss(0,8m,1)*0}" not in switched.split(".subckt leg ")[1]


@pytest.mark.parametrize("rules, match", [((("top", "Nmissing*"),), "matches"),
                                          ((("absent", "*"),), "no subcircuit"),
                                          ((("top", "Cw_mid"),), "matches")])
def test_a_rule_that_names_nothing_fails(rules, match):
    with pytest.raises(studies.StudyError, match=match):
        studies.switch_mismatch(SMALL_NETLIST, rules)


@pytest.mark.parametrize("text, match", [
    (SMALL_NETLIST.replace("*mismatch} $ slvt", "*other} $ slvt"), "exactly one"),
    (SMALL_NETLIST.replace("vss leg\n", "vss legs\n"), "does not define"),
    (SMALL_NETLIST.replace(".ends top\n", ""), "no .ends"),
    (SMALL_NETLIST + "Nstray a b c d nmos_lvt delvtrand={agauss(0,8m,1)*mismatch}\n", "outside a subcircuit"),
    (SMALL_NETLIST + SMALL_NETLIST.split(".ends sel")[0].split("* Small cells\n")[1] + ".ends sel\n", "twice"),
])
def test_a_garbled_netlist_fails(text, match):
    with pytest.raises(studies.StudyError, match=match):
        studies.switch_mismatch(text, (("leg", "*"),))


def test_the_groups_must_cover_every_device_once(monkeypatch):
    print("three groups over the small netlist, then one device left out, then one in two groups")
    groups = {"inverter": ("Inverter", (("top", "Ninv"),)), "selects": ("Selects", (("top", "Xsel_*"),)),
              "legs": ("Legs", (("leg", "*"),))}
    monkeypatch.setattr(studies, "CONTRIBUTION_GROUPS", groups)
    copies, owner = studies.group_netlists(SMALL_NETLIST, ["selects", "all", "none"])
    assert owner == {"top/Ninv": "inverter", "top/Xsel_leg0/Na": "selects", "top/Xsel_leg0/Nb": "selects",
                     "top/Xsel_fold/Na": "selects", "top/Xsel_fold/Nb": "selects", "top/Xleg0/Np": "legs"}
    assert set(copies) == {"selects", "all", "none"}
    monkeypatch.setitem(groups, "selects", ("Selects", (("top", "Xsel_leg*"),)))
    with pytest.raises(studies.StudyError, match="fall in no group, the first top/Xsel_fold/Na"):
        studies.group_netlists(SMALL_NETLIST, ["all"])
    monkeypatch.setitem(groups, "selects", ("Selects", (("sel", "*"),)))
    monkeypatch.setitem(groups, "inverter", ("Inverter", (("top", "Ninv"), ("top", "Xsel_fold"))))
    with pytest.raises(studies.StudyError, match="falls in both"):
        studies.group_netlists(SMALL_NETLIST, ["all"])


def test_the_pi_and_clock_buffer_devices_each_fall_in_one_group():
    print("the groups over circuits/pi.spice and circuits/clkbuf.spice")
    text = studies.spice.cell_netlist(studies.CONTRIBUTION_CELLS)
    copies, owner = studies.group_netlists(text, ["leg_selects", "retiming", "all", "none"])
    assert set(owner.values()) == set(studies.CONTRIBUTION_GROUPS)
    assert owner["clkbuf/Ndrivep"] == "clkbuf"
    assert owner["pi/Xfirst/Xsel_part0/Nan"] == "leg_selects"
    assert owner["pi/Xsecond/Xsel_hold14/Nbp"] == "leg_selects"
    assert owner["pi/Xfirst/Xsel_ini/Nan"] == "ports"
    assert owner["pi/Xsel_hold/Nan"] == "retiming"
    assert owner["pi/Xsel_fold0/Nan"] == "retiming"
    assert owner["pi/Xfirst/Nshapecapin"] == "shapers"
    assert owner["pi/Xsecond/Nfclkbn"] == "restore"
    assert owner["pi/Xfirst/Xleg3/Np"] == "legs"
    assert owner["pi/Xfirst/Nfull3n"] == "mixcap_decode"
    assert "pi_select_mismatch fins=1 $ one fin into one leg" in copies["leg_selects"]
    assert "Xsel_fold0 code0 code0_b code4 code4_b fold0 vdd vss pi_select fins=1" in copies["leg_selects"]
    assert copies["none"].count("*mismatch}") == 0


def contributions_record():
    groups = list(studies.CONTRIBUTION_GROUPS) + ["all"]
    figures = {group: studies.sign_statistics([seed_codes(1.0, 2.0 + index, -1.0), seed_codes(2.0, 3.0, 0.0)])
               for index, group in enumerate(groups)}
    return {"corner": "ss", "seeds": 2, "workers": 4, "which": "data", "groups": groups, "commit": "abc",
            "changed": ["circuits/pi.spice"], "date": "today", "cpu_minutes": 6.4, "wall_minutes": 2.0,
            "draws": {group: 10 for group in studies.CONTRIBUTION_GROUPS},
            "runs": 95, "checks": {"all_vs_product_ps": 0.0, "none_vs_mismatch0_spacing_ps": 0.004,
                                   "none_vs_mismatch0_delay_ps": 0.0216, "none_at_mismatch0_vs_mismatch0_ps": 0.0},
            "figures": figures}


def test_contributions_table_has_a_row_for_every_group(tmp_path):
    text = studies.write_contributions_table(contributions_record(), tmp_path / "contributions.md").read_text()
    assert "contributions --corner ss --seeds 2 --workers 4`" in text and "commit abc with uncommitted" in text
    assert "| Legs | 10 | +1.50 | 0.71 | +3.50 | 0.71 | +5.62 | -0.50 | 0.71 | -2.62 | +3.00 | -2.00 |" in text
    assert "| All groups | 80 | +1.50 |" in text
    assert "| No group against mismatch 0, spacing | 0.004 | 0.01 |" in text
    assert "| No group against mismatch 0, delay | 0.0216 | reported |" in text
    assert "made 95 table runs in 6 CPU-minutes" in text
    assert text.count("\n| ") == 1 + 9 + 1 + 4


def test_contributions_table_fails_short_of_a_group_or_a_check(tmp_path):
    record = contributions_record()
    record["groups"].remove("legs")
    with pytest.raises(studies.StudyError, match="every group"):
        studies.write_contributions_table(record, tmp_path / "contributions.md")
    record = contributions_record()
    del record["checks"]["none_at_mismatch0_vs_mismatch0_ps"]
    with pytest.raises(studies.StudyError, match="every check"):
        studies.write_contributions_table(record, tmp_path / "contributions.md")


def test_contributions_command_refuses_an_unknown_group(monkeypatch):
    monkeypatch.setattr(studies, "run_contributions", lambda *args: pytest.fail("no run with an unknown group"))
    assert studies.main(["contributions", "--groups", "all,wires"]) == 1


def check_results(all_moved=0.0, spacing_moved=0.0, delay_moved=0.0):
    base = {"delay_ps": [10.0, 20.0], "clkb_spacing_ps": [1.0, 2.0]}
    moved = {"delay_ps": [10.0, 20.0 + delay_moved], "clkb_spacing_ps": [1.0, 2.0 + spacing_moved]}
    return {("product", 1, 1): base, ("all", 1, 1): {"delay_ps": [10.0, 20.0 + all_moved],
                                                       "clkb_spacing_ps": [1.0, 2.0]},
            ("none", 1, 1): moved, ("product", 1, 0): base, ("none", 1, 0): base}


def test_table_difference_takes_the_larger_of_delay_and_spacing():
    first = {"delay_ps": [10.0, 20.0], "clkb_spacing_ps": [1.0, 2.0]}
    second = {"delay_ps": [10.0, 20.5], "clkb_spacing_ps": [1.0, 1.25]}
    assert studies.table_difference(first, second) == pytest.approx(0.75)
    assert studies.table_difference(first, second, ("delay_ps",)) == pytest.approx(0.5)


def test_checks_pass_the_stand_ins_delay_and_fail_a_moved_table():
    print("the copy without groups 0.02 ps late in delay, then the all-groups copy moved, then the spacing")
    checks, failed = studies.contribution_checks(check_results(delay_moved=0.02, spacing_moved=0.005))
    assert failed == [] and checks["none_vs_mismatch0_delay_ps"] == pytest.approx(0.02)
    _, failed = studies.contribution_checks(check_results(all_moved=0.001))
    assert len(failed) == 1 and "all-groups copy" in failed[0]
    _, failed = studies.contribution_checks(check_results(spacing_moved=0.02))
    assert len(failed) == 1 and "pair spacing" in failed[0]
