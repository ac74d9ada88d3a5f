"""Wire-load, crossed-corner, calibration, clock pair and mismatch contribution studies"""

import argparse
import csv
import fnmatch
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rowlock import spice

CONFIG = "signoff/rowlock.toml"
BENCHES = ("blocks", "lane")
STUDY_ROOT = spice.ROOT / "build" / "studies"
TABLE_ROOT = spice.ROOT / "doc" / "studies"

# Each run is one signoff sim call: corners and the values it moves
RUNS = {
    "baseline": {"corners": "tt,ss,ff", "at": [],
                 "about": "locked corners as they stand"},
    "wscale2": {"corners": "tt,ss,ff", "at": ["wscale=2"],
                "about": "every estimated wire load doubled"},
    "slow_cold": {"corners": "ss", "at": ["temp=-40"],
                  "about": "slow devices and passives, 0.665 V, -40 C"},
    "fast_hot_low": {"corners": "ff", "at": ["vdd=0.665", "temp=125"],
                     "about": "fast devices and passives, 0.665 V, 125 C"},
    "passives_low": {"corners": "ss", "at": ["rscale=0.8", "cscale=0.8"],
                     "about": "slow devices, 0.665 V, 125 C, passives 0.8"},
    "passives_high": {"corners": "ff", "at": ["rscale=1.2", "cscale=1.2"],
                      "about": "fast devices, 0.735 V, -40 C, passives 1.2"},
}

STUDIES = {
    "wireload": {"title": "Doubled wire loads", "runs": ["baseline", "wscale2"]},
    "cross": {"title": "Crossed corners",
              "runs": ["baseline", "slow_cold", "fast_hot_low", "passives_low", "passives_high"]},
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    """A study run or table could not be made"""


def log(message):
    print(f"[studies] {message}", flush=True)


def commit_state(root=spice.ROOT):
    """Commit of the tree and the tracked paths that differ from it"""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if result.returncode != 0:
            raise StudyError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        # Keep the leading blank of a porcelain line, which holds its status column
        return result.stdout.rstrip("\n")
    commit = git("rev-parse", "--short=12", "HEAD").strip()
    status = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/studies")
    return commit, sorted(line[3:] for line in status.splitlines() if line.strip())


def sim_command(name, folder):
    run = RUNS[name]
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", run["corners"], "--out", str(folder)]
    for item in run["at"]:
        command += ["--at", item]
    return command


def streamed(command, log_path, tag):
    """Run command from the project's root, printing each line under its tag and keeping it in log_path"""
    with open(log_path, "w") as output:
        process = subprocess.Popen(command, cwd=spice.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True)
        for line in process.stdout:
            output.write(line)
            print(f"[{tag}] {line}", end="", flush=True)
        return process.wait()


def run_study(name):
    """One signoff sim call, its output streamed and kept, its CPU time and state recorded"""
    if name not in RUNS:
        raise StudyError(f"no run named {name}")
    folder = STUDY_ROOT / name
    folder.mkdir(parents=True, exist_ok=True)
    commit, changed = commit_state()
    command = sim_command(name, (folder / "signoff").relative_to(spice.ROOT))
    log(f"{name}: {' '.join(command)}")
    started = time.time()
    returncode = streamed(command, folder / "sim.log", name)
    cpu = bench_cpu_seconds(folder / "signoff")
    record = {"name": name, "command": " ".join(command), "commit": commit, "changed": changed,
              "returncode": returncode, "bench_cpu_minutes": round(cpu / 60, 1),
              "wall_minutes": round((time.time() - started) / 60, 1),
              "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(started))}
    (folder / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    log(f"{name}: exit {returncode}, benches report {record['bench_cpu_minutes']} CPU-minutes, "
        f"{record['wall_minutes']} minutes")
    return record


def bench_cpu_seconds(folder):
    """CPU seconds that the bench commands of one run report in their cpu_minutes lines

    Several runs share this process, so its child times cannot be split
    between them. A bench that failed before its last line adds nothing.
    """
    total = 0.0
    for path in (path for bench in BENCHES for path in Path(folder).glob(f"spec/{bench}/*/command.log")):
        total += 60 * read_figures(path.read_text(errors="replace")).get("cpu_minutes", 0.0)
    return total


def adopt_study(name, source, command, returncode):
    """Take a signoff run of this same commit, made elsewhere, as one of the study's runs

    The run must hold every corner of the study run that it stands for, and
    its tree must be a clean checkout of the commit that this tree is at.
    """
    if name not in RUNS or RUNS[name]["at"]:
        raise StudyError(f"only a run at the locked corners can be adopted, not {name!r}")
    source = Path(source).resolve()
    for bench in BENCHES:
        for corner in RUNS[name]["corners"].split(","):
            if not (source / "spec" / bench / corner / "command.log").is_file():
                raise StudyError(f"{source} holds no {bench} run at {corner}")
    here, changed = commit_state()
    there, changed_there = commit_state(source)
    if (there, changed_there) != (here, changed):
        raise StudyError(f"{source} was made at commit {there} with changes to {changed_there or 'nothing'}, "
                         f"this tree is at {here} with changes to {changed or 'nothing'}")
    folder = STUDY_ROOT / name
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "signoff"
    if target.is_symlink() or target.is_file():
        target.unlink()
    elif target.exists():
        raise StudyError(f"{target} holds a run of its own; remove it first")
    target.symlink_to(source, target_is_directory=True)
    stamp = max(path.stat().st_mtime for path in source.glob("spec/*/*/command.log"))
    record = {"name": name, "command": command, "commit": here, "changed": changed, "returncode": int(returncode),
              "bench_cpu_minutes": round(bench_cpu_seconds(source) / 60, 1), "wall_minutes": None,
              "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(stamp)) + " (last bench log)"}
    (folder / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    log(f"{name}: adopted {source}, benches report {record['bench_cpu_minutes']} CPU-minutes")
    return record


# Reading the runs

def read_figures(text):
    """Figures a bench printed as name = number, the last value of a name kept"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def last_words(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "empty log"


def run_figures(folder):
    """Figures of every bench and place of one run, with a note where a run gave none"""
    spec = Path(folder) / "signoff" / "spec"
    found = {}
    for bench in BENCHES:
        logs = sorted((spec / bench).glob("*/command.log"))
        if not logs:
            raise StudyError(f"{spec / bench} holds no run")
        for path in logs:
            text = path.read_text(errors="replace")
            figures = read_figures(text)
            note = "" if figures else f"no figures: {last_words(text)}"
            found[(bench, path.parent.name)] = (figures, note)
    return found


def read_rows(folder):
    """signoff's own row table of one run, as its lines"""
    path = Path(folder) / "signoff" / "spec" / "table.md"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise StudyError(f"{path} holds no rows")
    return lines


def read_record(folder):
    path = Path(folder) / "run.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing: run the study first")
    return json.loads(path.read_text())


def place_order(place):
    corner = place.split("_")[0]
    return ({"tt": 0, "ss": 1, "ff": 2}.get(corner, 3), place)


def format_value(value):
    if value is None:
        return ""
    return f"{value:.4g}"


# Tables

def write_table(study, out=None):
    if study not in STUDIES:
        raise StudyError(f"no study named {study}")
    names = STUDIES[study]["runs"]
    records = {name: read_record(STUDY_ROOT / name) for name in names}
    commits = set()
    for name, record in records.items():
        changed = record["changed"]
        if not isinstance(changed, list) or not all(isinstance(path, str) for path in changed):
            raise StudyError(f"run {name}: 'changed' must list the paths that differed from the commit")
        commits.add((record["commit"], tuple(changed)))
    if len(commits) != 1:
        raise StudyError(f"the runs of {study} come from different trees: {sorted(commits)}")
    commit, changed = commits.pop()

    lines = [f"# {STUDIES[study]['title']}", "",
             f"Written by `python3 -m rowlock.studies table {study}` from the runs below, made at commit {commit}"
             + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
             + ". Figures named model_ come from the "
             "model, fitted to the same corner's block runs; every other figure comes from the schematic. "
             "Row status is signoff's own table for each run.", "",
             "| Run | What moves | Command | Exit | Bench CPU-minutes | Started |", "|---|---|---|---|---|---|"]
    for name in names:
        record = records[name]
        command = record["command"].replace(f"{spice.ROOT}/", "")
        lines.append(f"| {name} | {RUNS[name]['about']} | `{command}` | {record['returncode']} | "
                     f"{record['bench_cpu_minutes']} | {record['date']} |")

    for name in names:
        lines += ["", f"## Rows, {name}", ""] + read_rows(STUDY_ROOT / name)

    figures = {name: run_figures(STUDY_ROOT / name) for name in names}
    columns = []
    for name in names:
        for bench, place in sorted(figures[name], key=lambda key: (key[0], place_order(key[1]))):
            columns.append((name, bench, place))
    for bench in BENCHES:
        bench_columns = [column for column in columns if column[1] == bench]
        keys = []
        for name, _, place in bench_columns:
            for key in figures[name][(bench, place)][0]:
                if key not in keys:
                    keys.append(key)
        lines += ["", f"## Figures, {bench} bench", "",
                  "| Figure | " + " | ".join(f"{name} {place}" for name, _, place in bench_columns) + " |",
                  "|---|" + "---|" * len(bench_columns)]
        for key in keys:
            cells = [format_value(figures[name][(bench, place)][0].get(key)) for name, _, place in bench_columns]
            lines.append(f"| {bench}.{key} | " + " | ".join(cells) + " |")
        notes = [(name, place, figures[name][(bench, place)][1]) for name, _, place in bench_columns
                 if figures[name][(bench, place)][1]]
        for name, place, note in notes:
            lines.append(f"\nRun {name} at {place} failed, {note}")

    if study == "wireload":
        for name in names:
            lines += calibration_section(name, figures[name])

    path = Path(out) if out else TABLE_ROOT / f"{study}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    # Name files from the project root, never from this machine's folders
    path.write_text("\n".join(lines).replace(f"{spice.ROOT}/", "") + "\n")
    log(f"{study}: table written to {path}")
    return path


# Calibration sections of the wire-load table

CALIBRATION_FIGURES = (
    ("blocks", "slicer_trim_lsb_mv", "Trim LSB (mV)"),
    ("blocks", "ctle_offset_sigma_mv", "CTLE output offset sigma over 30 copies (mV)"),
    ("blocks", "slicer_offset_sigma_mv", "Slicer offset sigma over 20 seeds (mV)"),
    ("blocks", "offset_sigma_combined_mv", "Combined offset sigma (mV)"),
    ("blocks", "trim_range_sigma", "Trim range, +7 LSB over the combined sigma"),
    ("blocks", "model_cal_timeout_fraction", "Share of 1,000 drawn lanes that end in cal_timeout (model)"),
    ("blocks", "cal_gate_ohms", "Cal gate on resistance (ohm)"),
    ("lane", "model_offset_d0_ui", "d0 sampling offset from the eye centre, late positive (UI, model)"),
    ("lane", "model_offset_d1_ui", "d1 sampling offset from the eye centre, late positive (UI, model)"),
    ("blocks", "pi_data_pair_spacing_ps", "clk_db spacing from half a period, worst code (ps)"),
    ("blocks", "pi_edge_pair_spacing_ps", "clk_eb spacing from half a period, worst code (ps)"),
)
CORNERS = ("tt", "ss", "ff")


def corner_figures(figures, bench, corner):
    """Figures of one bench at a corner, whatever suffix the run gave its place"""
    for (found_bench, place), (values, _) in figures.items():
        if found_bench == bench and place.split("_")[0] == corner:
            return values
    return {}


def calibration_section(name, figures):
    """Trim, offset spread, calibration draws, sampling offsets and clock pairs of one run by corner"""
    lines = ["", f"## Calibration and sampling, {name}", "",
             "| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for bench, key, label in CALIBRATION_FIGURES:
        cells = []
        for corner in CORNERS:
            value = corner_figures(figures, bench, corner).get(key)
            cells.append("missing" if value is None else f"{value:+.4g}" if key.startswith("model_offset")
                         else f"{value:.4g}")
        lines.append(f"| {label} (`{bench}.{key}`) | " + " | ".join(cells) + " |")
    return lines


# Far-end differential during calibration

CALIBRATION_ROOT = STUDY_ROOT / "calibration"
FAR_END_MV = 10.0


def calibration_command(blocks_log, corner="tt", far_end_mv=FAR_END_MV):
    return [sys.executable, "-m", "rowlock.lane", "offsets", "--corner", corner, "--far-end-mv", f"{far_end_mv:g}",
            "--blocks-log", str(blocks_log), "--workdir", str(CALIBRATION_ROOT / corner)]


def run_calibration(blocks_log, note=None):
    """The lane's offset runs with the far end quiet and at a DC differential, recorded for the table"""
    if not Path(blocks_log).is_file():
        raise StudyError(f"{blocks_log} is missing: run the baseline study or name another blocks log")
    CALIBRATION_ROOT.mkdir(parents=True, exist_ok=True)
    commit, changed = commit_state()
    command = calibration_command(blocks_log)
    log(f"calibration: {' '.join(command)}")
    started = time.time()
    returncode = streamed(command, CALIBRATION_ROOT / "offsets.log", "calibration")
    shown = " ".join(["python3"] + command[1:])
    record = {"name": "calibration", "command": shown, "commit": commit, "changed": changed,
              "returncode": returncode, "blocks_log": note or str(blocks_log),
              "wall_minutes": round((time.time() - started) / 60, 1),
              "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(started))}
    (CALIBRATION_ROOT / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    if returncode != 0:
        raise StudyError(f"the offset runs exited {returncode}; see {CALIBRATION_ROOT / 'offsets.log'}")
    return record


CALIBRATION_ROWS = (
    ("far_end_mv", "Far-end DC differential, launched into 100 ohm (mV)"),
    ("far_end_moved_mv", "Far-end pins, mean over the trim sweep (mV)"),
    ("pads_moved_mv", "Pads, mean over the trim sweep (mV)"),
    ("ctle_out_moved_mv", "CTLE output, mean over the trim sweep (mV)"),
    ("pad_dc_share", "Pads over the far end, operating point"),
    ("ctle_out_dc_share", "CTLE output over the far end, operating point"),
    ("ctle_out_share", "CTLE output over the far end, mean over the trim sweep"),
    ("share_d0", "d0 offset shift over the far end, from its crossing code"),
    ("share_d1", "d1 offset shift over the far end, from its crossing code"),
    ("share_e0", "e0 offset shift over the far end, from its crossing code"),
    ("share_e1", "e1 offset shift over the far end, from its crossing code"),
    ("share_code_bound", "Resolution of a share from crossing codes, one LSB over the far end"),
    ("trim_lsb_mv", "Trim LSB from the blocks bench (mV)"),
    ("residual_mv", "Worst residual from the blocks bench (mV)"),
    ("far_end_limit_mv", "Largest far-end differential during calibration within the 10 mV residual (mV)"),
    ("far_end_limit_code_bound_mv", "The same limit from the crossing codes at their coarsest (mV)"),
    ("cpu_minutes", "CPU-minutes of the command"),
)


def write_calibration_table(out=None):
    record = read_record(CALIBRATION_ROOT)
    log_path = CALIBRATION_ROOT / "offsets.log"
    if not log_path.is_file():
        raise StudyError(f"{log_path} is missing: run the calibration study first")
    figures = read_figures(log_path.read_text(errors="replace"))
    changed = record.get("changed")
    if not isinstance(changed, list):
        raise StudyError("the calibration run's record lists no changed paths")
    crossings = [line.split("] ", 1)[1] for line in log_path.read_text().splitlines()
                 if line.startswith("[lane] ") and "turns at code" in line]
    # Name the blocks log in words, because it may lie outside the tree
    command = re.sub(r"--blocks-log \S+", "--blocks-log BLOCKS_LOG", record["command"])
    lines = ["# Far-end differential during calibration", "",
             f"Written by `python3 -m rowlock.studies table calibration` from the run below, made at commit "
             f"{record['commit']}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
             + ". Every figure comes from the schematic: the lane's offset run, with the lane's own mismatch "
             "sample, once with the far end quiet and once with the far end at a DC differential, and an "
             f"operating point of the far end, channel, termination and CTLE at nominal devices. The trim LSB "
             f"and the residual come from BLOCKS_LOG, {record['blocks_log']}.", "",
             "| Command | Exit | Started |", "|---|---|---|",
             f"| `{command}` | {record['returncode']} | {record['date']} |", "",
             "The mean over the trim sweep falls short of the operating point, because the channel's dielectric "
             "branches settle over microseconds and the sweep lasts 6.5 ns, so the limit takes the larger of the two "
             "shares at the CTLE output. The crossing codes move by whole LSBs, which is coarser than the shift "
             "itself, so they only bound the share.", "",
             "| Figure | Value |", "|---|---|"]
    for key, label in CALIBRATION_ROWS:
        value = figures.get(key)
        lines.append(f"| {label} (`{key}`) | {'missing' if value is None else f'{value:.4g}'} |")
    if crossings:
        lines += ["", "Crossing codes, quiet and driven:", ""] + [f"- {line}" for line in crossings]
    path = Path(out) if out else TABLE_ROOT / "calibration.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).replace(f"{spice.ROOT}/", "") + "\n")
    log(f"calibration: table written to {path}")
    return path


# Far-end limit over corners and crossings

FAR_END_ROOT = STUDY_ROOT / "far_end"
FAR_END_CROSSINGS = ("slow_cold", "fast_hot_low", "passives_low", "passives_high")
FAR_END_ROWS = (
    ("ctle_out_dc_share", "CTLE output over the far end, operating point with cal high", ".4f"),
    ("trim_lsb_mv", "Trim LSB, codes -8 to +7 (mV)", ".3f"),
    ("trim_step_max_mv", "Largest trim step (mV)", ".3f"),
    ("trim_half_mv", "Half step at code 0 (mV)", ".3f"),
    ("slicer_noise_mv", "Slicer noise, estimate (mV rms)", ".3f"),
    ("ctle_noise_mv", "CTLE output noise (mV rms)", ".3f"),
    ("calibration_noise_mv", "Noise of each calibration decision, both together (mV rms)", ".3f"),
    ("noiseless_residual_mv", "Residual of the rule without noise (mV)", ".3f"),
    ("rule_residual_mv", "Residual that the rule leaves (mV)", ".3f"),
    ("rule_residual_offset_mv", "Shift of the slicer's offsets from the nominal ladder where it falls (mV)", "+.2f"),
    ("rule_residual_code", "Code that the rule keeps there", "+d"),
    ("far_end_limit_mv", "Largest far-end differential during calibration (mV)", ".3f"),
)


def crossing_values(items):
    """name=value items of a crossing as a mapping of numbers"""
    values = {}
    for item in items:
        key, _, text = item.partition("=")
        try:
            values[key] = float(text)
        except ValueError:
            raise StudyError(f"crossing value {item!r} is not name=number") from None
    return values


def far_end_conditions():
    """Corner and moved values of each condition, the locked corners first"""
    conditions = {corner: (corner, {}) for corner in CORNERS}
    for name in FAR_END_CROSSINGS:
        conditions[name] = (RUNS[name]["corners"], crossing_values(RUNS[name]["at"]))
    return conditions


def condition_text(corner, at):
    if not at:
        return f"{corner}, as locked"
    return corner + "".join(f", {key} {value:g}" for key, value in at.items())


def run_far_end(workers=2):
    """The runs that the far-end limit needs at every condition, at most workers simulations at once"""
    import os

    from rowlock import blocks, lane, loop, offsets, slicer

    FAR_END_ROOT.mkdir(parents=True, exist_ok=True)
    commit, changed = commit_state()
    started = time.time()
    before = os.times()
    conditions = far_end_conditions()
    log(f"far end: {len(conditions)} conditions, {workers} simulations at once, in {FAR_END_ROOT}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {}
        for name, (corner, at) in conditions.items():
            context = spice.Context(corner=corner, workdir=FAR_END_ROOT / name, cells=lane.LEAF_CELLS, at=at)
            log(f"{name}: {condition_text(corner, at)}, vdd {context.vdd:g} V, {context.temp:g} C, "
                f"rscale {context.params['rscale']:g}, cscale {context.params['cscale']:g}")
            jobs[name] = {"share": pool.submit(offsets.far_end_share_run, context),
                          "ladder": pool.submit(slicer.trim_ladder, context, fine_ends=True),
                          "slicer_noise": pool.submit(slicer.noise, context),
                          "ctle_noise": pool.submit(blocks.ctle_noise, context)}
        results = {}
        try:
            for name, job in jobs.items():
                try:
                    ladder, half_step = job["ladder"].result()
                    figures = offsets.far_end_condition(
                        job["share"].result()["dc_ctle_out_moved_mv"], offsets.FAR_END_MV, ladder, half_step,
                        job["slicer_noise"].result()["slicer_noise_mv"], job["ctle_noise"].result() * 1e-3)
                except (RuntimeError, ValueError) as error:
                    raise StudyError(f"far end at {name}: {error}") from error
                results[name] = figures
                log(f"{name}: share {figures['ctle_out_dc_share']:.4f}, residual {figures['rule_residual_mv']:.3f} mV "
                    f"(without noise {figures['noiseless_residual_mv']:.3f}), limit {figures['far_end_limit_mv']:.3f} mV")
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    after = os.times()
    cpu = sum(after[index] - before[index] for index in range(4))
    where, smallest = offsets.smallest_limit({name: figures["far_end_limit_mv"] for name, figures in results.items()})
    record = {"command": f"python3 -m rowlock.studies far-end --workers {workers}", "commit": commit,
              "changed": changed, "returncode": 0, "workers": workers, "far_end_mv": offsets.FAR_END_MV,
              "tail": offsets.RESIDUAL_TAIL, "decisions": loop.CAL_DECISIONS, "cpu_minutes": round(cpu / 60, 2),
              "wall_minutes": round((time.time() - started) / 60, 1),
              "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(started)),
              "conditions": {name: {"corner": corner, "at": at} for name, (corner, at) in conditions.items()},
              "figures": results, "smallest": {"condition": where, "far_end_limit_mv": smallest}}
    (FAR_END_ROOT / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    log(f"far end: {record['cpu_minutes']} CPU-minutes, {record['wall_minutes']} minutes")
    print(f"smallest_far_end_limit_mv = {smallest:.4g}")
    print(f"smallest_far_end_limit_at = {where}")
    return record


def write_far_end_table(out=None):
    from rowlock import offsets

    record = read_record(FAR_END_ROOT)
    changed = record.get("changed")
    if not isinstance(changed, list):
        raise StudyError("the far-end run's record lists no changed paths")
    conditions, figures = record.get("conditions"), record.get("figures")
    if not isinstance(conditions, dict) or not isinstance(figures, dict) or set(conditions) != set(figures) \
            or not figures:
        raise StudyError("the far-end run's record does not give figures for each of its conditions")
    names = list(conditions)
    where, smallest = offsets.smallest_limit({name: figures[name]["far_end_limit_mv"] for name in names})
    corner, at = conditions[where]["corner"], conditions[where]["at"]
    lines = [
        "# Far-end differential during calibration over corners and crossings", "",
        f"Written by `python3 -m rowlock.studies table far_end` from the run below, made at commit "
        f"{record['commit']}" + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
        + ". `make far-end` makes the run and writes this table. The share, the trim ladder and the noise come from "
        "the schematic at nominal devices, the slicer noise being the slicer bench's estimate from gm, node "
        "capacitance and integration time. The residual and the limit are computed from them with the calibration "
        "rule's model.", "",
        "A far-end differential while cal is high moves the CTLE output by a share of itself, and calibration trims "
        "that movement away as if it were offset. Once the far end sends data, each slicer is left with the share "
        f"times the far end on top of its own residual, so the limit is {offsets.RESIDUAL_ROW_MV:g} mV less the "
        "residual, over the share. The share is the CTLE output's movement over the far end's launched "
        f"differential ({record['far_end_mv']:g} mV) in an operating point of the far end, channel, termination and "
        "CTLE, because a far end held during calibration settles there.", "",
        "The residual that the rule leaves is the slicer's offset at the code that the logic's calibration rule "
        "keeps, once the half step is released. The rule steps the trim from code -8 upward with the half step on, "
        f"counts the ones of {record['decisions']} decisions at 0 V at each code and keeps the first code "
        "whose count passes half. Each decision carries the CTLE and slicer noise together. The offsets at each "
        "code and the half step come from the trim ladder of the same condition, with codes -8 and +7 searched again "
        "beside the others. Every slicer offset that the rule without noise trims to within one step of 0 mV (one LSB "
        f"below code -8) is tried in steps of {offsets.OFFSET_STEP_MV:g} mV, and the chance of each kept code follows "
        "from the binomial count. The figure is the smallest residual that the rule exceeds with a chance of at most "
        f"{tail_text(record['tail'])} at every offset. The blocks bench's residual (blocks.slicer_residual_mv) "
        "is the worst of 20 mismatch samples searched without noise, so it can fall short of the larger of the "
        "half step and the largest step less the half step, and it leaves out the noise of the count.", "",
        "| Command | Exit | Started | Simulations at once | CPU-minutes |", "|---|---|---|---|---|",
        f"| `{record['command']}` | {record['returncode']} | {record['date']} | {record['workers']} | "
        f"{record['cpu_minutes']:.1f} |", "",
        "| Condition | Corner | vdd (V) | Temperature (°C) | rscale | cscale |", "|---|---|---|---|---|---|"]
    for name in names:
        values = condition_values(conditions[name]["corner"], conditions[name]["at"])
        lines.append(f"| {name} | {conditions[name]['corner']} | {values['vdd']:g} | {values['temp']:g} | "
                     f"{values['rscale']:g} | {values['cscale']:g} |")
    lines += ["", "| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for key, label, style in FAR_END_ROWS:
        cells = []
        for name in names:
            value = figures[name].get(key)
            cells.append("missing" if value is None else format(int(value) if style == "+d" else value, style))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines += ["", f"The smallest limit falls at {where} ({condition_text(corner, at)}).", "",
              "| Figure | Value |", "|---|---|",
              f"| Smallest far-end limit over the conditions (mV) (`smallest_far_end_limit_mv`) | {smallest:.3f} |",
              f"| Residual that the rule leaves there (mV) (`smallest_limit_residual_mv`) | "
              f"{figures[where]['rule_residual_mv']:.3f} |",
              f"| CPU-minutes of the command (`cpu_minutes`) | {record['cpu_minutes']:.1f} |"]
    path = Path(out) if out else TABLE_ROOT / "far_end.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).replace(f"{spice.ROOT}/", "") + "\n")
    log(f"far end: table written to {path}, smallest limit {smallest:.3f} mV at {where}")
    return path


def tail_text(tail):
    return f"{tail:.0e}".replace("e-0", "e-").replace("e+0", "e")


def condition_values(corner, at):
    vdd, temp, params = spice.corner_values(corner, spice.at_environ(at))
    return {"vdd": vdd, "temp": temp, **params}


PAIR_SEEDS = 10


def spacing_statistics(values):
    """Mean, sample sigma, worst and the three-sigma bounds of a set of pair spacings"""
    import numpy as np

    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise StudyError(f"the spacing statistics need two or more finite values, got {values!r}")
    mean, sigma = float(array.mean()), float(array.std(ddof=1))
    worst = float(array[np.argmax(np.abs(array))])
    return {"mean": mean, "sigma": sigma, "worst": worst, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


SIGN_ROWS = (
    ("median_mean", "Seed median, mean"),
    ("median_sigma", "Seed median, sigma"),
    ("positive_mean", "Most positive code, mean"),
    ("positive_sigma", "Most positive code, sigma"),
    ("positive_high", "Most positive code, mean + 3 sigma"),
    ("negative_mean", "Most negative code, mean"),
    ("negative_sigma", "Most negative code, sigma"),
    ("negative_low", "Most negative code, mean − 3 sigma"),
    ("above_median", "Largest code above its seed's median"),
    ("below_median", "Largest code below its seed's median"),
)


def sign_statistics(seeds):
    """Medians, most positive and most negative codes over seeds, each sign on its own

    seeds holds one sequence of the 64 code spacings for each seed. The
    deviations are the largest distances of a code from its own seed's
    median, above and below it, over every seed.
    """
    import numpy as np

    from rowlock import pi

    if isinstance(seeds, (str, bytes)) or not hasattr(seeds, "__len__") or len(seeds) < 2:
        raise StudyError("the sign statistics need the code spacings of two or more seeds")
    rows = []
    for index, values in enumerate(seeds):
        if isinstance(values, (str, bytes)):
            raise StudyError(f"seed {index + 1}: the spacings are text, not numbers")
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise StudyError(f"seed {index + 1}: the spacings are not numbers") from None
        if array.shape != (pi.CODES,):
            raise StudyError(f"seed {index + 1}: {array.size} spacings in shape {array.shape}, "
                             f"not one for each of the {pi.CODES} codes")
        if not np.all(np.isfinite(array)):
            raise StudyError(f"seed {index + 1}: a spacing is NaN or infinite")
        rows.append(array)
    table = np.vstack(rows)
    medians = np.median(table, axis=1)
    positive, negative = table.max(axis=1), table.min(axis=1)
    figures = {"seeds": len(rows)}
    for name, values in (("median", medians), ("positive", positive), ("negative", negative)):
        figures[f"{name}_mean"] = float(values.mean())
        figures[f"{name}_sigma"] = float(values.std(ddof=1))
    figures["positive_high"] = figures["positive_mean"] + 3 * figures["positive_sigma"]
    figures["negative_low"] = figures["negative_mean"] - 3 * figures["negative_sigma"]
    figures["above_median"] = float((positive - medians).max())
    figures["below_median"] = float((negative - medians).min())
    return figures


def log_signs(name, figures):
    log(f"{name} over {figures['seeds']} seeds: median {figures['median_mean']:+.2f} ps "
        f"(sigma {figures['median_sigma']:.2f}), most positive {figures['positive_mean']:+.2f} "
        f"(sigma {figures['positive_sigma']:.2f}, +3 sigma {figures['positive_high']:+.2f}), most negative "
        f"{figures['negative_mean']:+.2f} (sigma {figures['negative_sigma']:.2f}, -3 sigma "
        f"{figures['negative_low']:+.2f}), from the median {figures['above_median']:+.2f} and "
        f"{figures['below_median']:+.2f} ps")


def run_pairs(corner, seeds, workers=2):
    """Pair spacing of every code of the data and edge PI tables over mismatch seeds 1 to seeds"""
    from rowlock import pi

    folder = STUDY_ROOT / f"pairs_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    context = spice.Context(corner=corner, workdir=folder, cells=list(pi.PI_CELLS))

    def one(seed, which):
        seeded = pi.header_copy(context, seed)
        seeded.workdir = folder / f"seed{seed}_{which}"
        Path(seeded.workdir).mkdir(parents=True, exist_ok=True)
        result = pi.delay_table(seeded, which, 1)
        log(f"{corner} seed {seed} {which}: worst pair spacing {result['pair_spacing_ps']:+.2f} ps")
        return result["pair_spacing_ps"], [float(value) for value in result["clkb_spacing_ps"]]

    commit, changed = commit_state()
    started = time.strftime("%Y-%m-%d %H:%M")
    jobs = [(seed, which) for seed in range(1, seeds + 1) for which in ("data", "edge")]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: one(*job), jobs))
    spacings = {which: [result[0] for (seed, kind), result in zip(jobs, results) if kind == which]
                for which in ("data", "edge")}
    codes = {which: [result[1] for (seed, kind), result in zip(jobs, results) if kind == which]
             for which in ("data", "edge")}
    for which in ("data", "edge"):
        log_signs(f"{which} pair", sign_statistics(codes[which]))
    return {"corner": corner, "seeds": seeds, "workers": workers, "commit": commit, "changed": changed,
            "date": started, "spacings": spacings, "codes": codes}


def write_pairs_table(record, out=None):
    from rowlock import pi

    corner, seeds = record["corner"], record["seeds"]
    changed = record["changed"]
    if "codes" not in record:
        raise StudyError("the pair record holds no spacing for each code, so the signs cannot be taken apart")
    lines = [f"# Clock pair spacing over mismatch seeds at {corner}", "",
             f"Written by `python3 -m rowlock.studies pairs --corner {corner} --seeds {seeds} "
             f"--workers {record['workers']}`, started "
             f"{record['date']} at commit {record['commit']}"
             + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
             + ". Each figure is the worst of the 64 codes of one PI table run (schematic, mismatch on), the "
             "lag of clkb's rising edge behind half a period after clk's, against the specification's "
             f"±{pi.PAIR_LIMIT * 1e12:g} ps. Seed 1 is the blocks bench's data PI sample and seed 2 its edge PI sample.", "",
             "| Seed | Data pair (ps) | Edge pair (ps) |", "|---|---|---|"]
    for index in range(seeds):
        lines.append(f"| {index + 1} | {record['spacings']['data'][index]:+.2f} | "
                     f"{record['spacings']['edge'][index]:+.2f} |")
    lines += ["", "| Figure | Data pair (ps) | Edge pair (ps) |", "|---|---|---|"]
    statistics = {which: spacing_statistics(record["spacings"][which]) for which in ("data", "edge")}
    for key, label in (("mean", "Mean"), ("sigma", "Sigma"), ("worst", "Worst seed"),
                       ("low", "Mean − 3 sigma"), ("high", "Mean + 3 sigma")):
        style = ".2f" if key == "sigma" else "+.2f"
        lines.append(f"| {label} | {statistics['data'][key]:{style}} | {statistics['edge'][key]:{style}} |")

    signs = {which: sign_statistics(record["codes"][which]) for which in ("data", "edge")}
    lines += ["", "## Each sign on its own", "",
              "The worst code of a pair that sits near zero can be late in one seed and early in the next, so "
              "its sigma takes in the spread between the signs. The table below takes the most positive and the "
              "most negative code of each seed apart, and gives each seed's median over the 64 codes and the "
              "largest distance of a code from its own seed's median.", "",
              "| Figure | Data pair (ps) | Edge pair (ps) |", "|---|---|---|"]
    for key, label in SIGN_ROWS:
        style = ".2f" if key.endswith("sigma") else "+.2f"
        lines.append(f"| {label} | {signs['data'][key]:{style}} | {signs['edge'][key]:{style}} |")
    return write_lines(lines, Path(out) if out else TABLE_ROOT / f"pairs_{corner}.md", "pairs")


def write_lines(lines, path, study):
    """Write a study's table lines to path"""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    log(f"{study}: table written to {path}")
    return path


# Mismatch contributions of the PI's device groups

CONTRIBUTION_CELLS = ("pi", "clkbuf")
CONTRIBUTION_SEEDS = 10
CONTRIBUTION_WHICH = "data"
ALL_GROUPS = "all"
MISMATCH_ON = "*mismatch}"
MISMATCH_OFF = "*0}"
WHOLE_SUFFIX = "_mismatch"
# The all-groups copy renames subcircuits but must give the product's table to the printed digit
SAME_TABLE_PS = 1e-6
NO_MISMATCH_PS = 0.01

# Each group names the devices and instances whose draws it keeps, by subcircuit and element name
CONTRIBUTION_GROUPS = {
    "restore": ("Restore and clock stages",
                (("pi_mixer", "Nrest*"), ("pi_mixer", "Nout*"), ("pi_mixer", "Nfclk*"))),
    "shapers": ("Port shapers", (("pi_mixer", "Nshape*"),)),
    "legs": ("Legs", (("pi_leg", "*"),)),
    "clkbuf": ("Clock buffer", (("clkbuf", "*"),)),
    "mixcap_decode": ("Mixer capacitors and row decode",
                      (("pi_mixer", "Nmixcap*"), ("pi_mixer", "Nupper*"), ("pi_mixer", "Nrow*"),
                       ("pi_mixer", "Nfull3*"))),
    "leg_selects": ("Leg selects",
                    (("pi_mixer", "Xsel_part*"), ("pi_mixer", "Xsel_full*"), ("pi_mixer", "Xsel_pick*"),
                     ("pi_mixer", "Xsel_leg*"), ("pi_mixer", "Xsel_hold*"))),
    "ports": ("Quadrant selects and port latches",
              (("pi_mixer", "Xsel_ini"), ("pi_mixer", "Xsel_inq"), ("pi_mixer", "Nport*"))),
    "retiming": ("Retiming flops and latches, code and clear inverters, fold, request and hold selects",
                 (("pi_flop", "*"), ("pi_latch", "*"), ("pi", "Ncode*"), ("pi", "Xsel_fold*"), ("pi", "Nclr*"),
                  ("pi", "Xsel_hold"), ("pi", "Nhold*"), ("pi", "Xsel_reqi"), ("pi", "Xsel_second_reqi"))),
}


def group_rules(group):
    if group == ALL_GROUPS:
        return tuple(rule for _, rules in CONTRIBUTION_GROUPS.values() for rule in rules)
    if group not in CONTRIBUTION_GROUPS:
        raise StudyError(f"no device group named {group}; the groups are {', '.join(CONTRIBUTION_GROUPS)}")
    return CONTRIBUTION_GROUPS[group][1]


def group_title(group):
    return "All groups" if group == ALL_GROUPS else CONTRIBUTION_GROUPS[group][0]


def netlist_entries(text):
    """Logical lines of a netlist, each as the list of its physical lines"""
    entries = []
    for line in text.splitlines():
        if line.startswith("+") and entries:
            entries[-1].append(line)
        else:
            entries.append([line])
    return entries


def entry_words(entry):
    joined = " ".join(line.lstrip("+") for line in entry)
    return joined.split("$", 1)[0].split()


def parse_cells(entries):
    """Each subcircuit's first and last logical line and its elements, as (index, name, kind, child)"""
    cells, current = {}, None
    for index, entry in enumerate(entries):
        words = entry_words(entry)
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise StudyError(f"line {index + 1}: a .subckt inside {current} or without a name")
            current = words[1].lower()
            if current in cells:
                raise StudyError(f"subcircuit {current} is defined twice")
            cells[current] = {"start": index, "end": None, "elements": []}
        elif keyword == ".ends":
            if current is None:
                raise StudyError(f"line {index + 1}: .ends outside a subcircuit")
            cells[current]["end"] = index
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise StudyError(f"line {index + 1}: element {words[0]} lies outside a subcircuit")
        else:
            cells[current]["elements"].append(index)
    if current is not None:
        raise StudyError(f"subcircuit {current} has no .ends")

    for cell in cells.values():
        elements = []
        for index in cell["elements"]:
            words, text = entry_words(entries[index]), "\n".join(entries[index])
            name = words[0]
            if name[0] in "xX":
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes or nodes[-1].lower() not in cells:
                    raise StudyError(f"{name} places a subcircuit that the netlist does not define")
                elements.append((index, name, "instance", nodes[-1].lower()))
            elif "agauss" in text.lower():
                code = text.split("$", 1)[0]
                if code.count(MISMATCH_ON) + code.count(MISMATCH_OFF) != 1:
                    raise StudyError(f"{name} draws a mismatch without exactly one '{MISMATCH_ON}'")
                elements.append((index, name, "device", None))
            else:
                elements.append((index, name, "other", None))
        cell["elements"] = elements
    return cells


def top_cells(text):
    """Subcircuits that no other subcircuit places, in the order of their definitions"""
    cells = parse_cells(netlist_entries(text))
    placed = {child for cell in cells.values() for _, _, kind, child in cell["elements"] if kind == "instance"}
    return [name for name in cells if name not in placed]


def mismatch_devices(text, tops=None):
    """Every device that draws a mismatch below tops, in the order of expansion, and whether its draw counts"""
    entries = netlist_entries(text)
    cells = parse_cells(entries)
    devices = []

    def expand(name, path):
        if len(path) > 16:
            raise StudyError(f"{'/'.join(path)} nests too deep; a subcircuit may place itself")
        for index, element, kind, child in cells[name]["elements"]:
            if kind == "instance":
                expand(child, path + [element])
            elif kind == "device":
                devices.append(("/".join(path + [element]), MISMATCH_ON in "\n".join(entries[index])))

    for name in top_cells(text) if tops is None else tops:
        if name not in cells:
            raise StudyError(f"the netlist defines no subcircuit {name}")
        expand(name, [name])
    return devices


def matches(name, pattern):
    return fnmatch.fnmatchcase(name.lower(), pattern.lower())


def rename_child(entry, child, name):
    """Instance line with the subcircuit it places renamed"""
    lines = list(entry)
    for position in range(len(lines) - 1, -1, -1):
        code, mark, comment = lines[position].partition("$")
        found = list(re.finditer(rf"(?<![\w.=]){re.escape(child)}(?![\w.=])", code, re.IGNORECASE))
        if found:
            last = found[-1]
            lines[position] = code[:last.start()] + name + code[last.end():] + mark + comment
            return lines
    raise StudyError(f"no subcircuit name {child} on the line {' '.join(entry)}")


def switch_mismatch(text, rules):
    """Copy of a netlist in which only the devices that rules name keep their mismatch

    Each rule is a subcircuit and an element pattern. A device that a rule
    names keeps its draw wherever its subcircuit is placed. An instance that
    a rule names places a copy of its subcircuit, renamed, in which every
    device keeps its draw. Every other device draws its mismatch times zero,
    so it still calls agauss in the same order and each device keeps its own
    draw.
    """
    entries = netlist_entries(text)
    cells = parse_cells(entries)
    for cell, pattern in rules:
        if cell not in cells:
            raise StudyError(f"no subcircuit {cell} for the pattern {pattern}")
        if not any(kind != "other" and matches(name, pattern) for _, name, kind, _ in cells[cell]["elements"]):
            raise StudyError(f"no device or instance in {cell} matches {pattern}")

    def kept(cell, name):
        return any(rule_cell == cell and matches(name, pattern) for rule_cell, pattern in rules)

    # Collect the subcircuits placed whole
    whole = set()

    def mark(cell):
        if cell not in whole:
            whole.add(cell)
            for _, _, kind, child in cells[cell]["elements"]:
                if kind == "instance":
                    mark(child)

    for cell, info in cells.items():
        for _, name, kind, child in info["elements"]:
            if kind == "instance" and kept(cell, name):
                mark(child)
    for cell in whole:
        if cell + WHOLE_SUFFIX in cells:
            raise StudyError(f"the netlist already defines {cell + WHOLE_SUFFIX}")

    # Switch off the devices outside the rules
    lines = [list(entry) for entry in entries]
    for cell, info in cells.items():
        for index, name, kind, child in info["elements"]:
            if kind == "device" and not kept(cell, name):
                lines[index] = [line.replace(MISMATCH_ON, MISMATCH_OFF) for line in lines[index]]
            elif kind == "instance" and kept(cell, name):
                lines[index] = rename_child(lines[index], child, child + WHOLE_SUFFIX)

    # Append the whole copies
    copies = []
    for cell, info in cells.items():
        if cell not in whole:
            continue
        copy_lines = [list(entry) for entry in entries[info["start"]:info["end"] + 1]]
        for index, _, kind, child in info["elements"]:
            if kind == "instance":
                position = index - info["start"]
                copy_lines[position] = rename_child(copy_lines[position], child, child + WHOLE_SUFFIX)
        copy_lines[0] = [re.sub(rf"^(\s*\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{cell}{WHOLE_SUFFIX}",
                                copy_lines[0][0], flags=re.IGNORECASE)] + copy_lines[0][1:]
        copy_lines[-1] = [re.sub(rf"^(\s*\.ends\s+){re.escape(cell)}\b", rf"\g<1>{cell}{WHOLE_SUFFIX}",
                                 copy_lines[-1][0], flags=re.IGNORECASE)]
        copies += [[""], [f"* {cell} with every draw kept"]] + copy_lines
    return "\n".join(line for entry in lines + copies for line in entry) + "\n"


def group_netlists(text, groups):
    """Switched copy of the netlist for each group, checked against the groups' coverage

    Every device must fall in exactly one group, and each copy must expand
    the same devices in the same order as the netlist.
    """
    tops = top_cells(text)
    order = [path for path, _ in mismatch_devices(text, tops)]
    if not order:
        raise StudyError("the netlist holds no device that draws a mismatch")
    owner, copies, kept = {}, {}, {}
    for group in list(CONTRIBUTION_GROUPS) + [ALL_GROUPS, "none"]:
        copies[group] = switch_mismatch(text, () if group == "none" else group_rules(group))
        devices = mismatch_devices(copies[group], tops)
        if [path for path, _ in devices] != order:
            raise StudyError(f"the {group} copy expands its devices in another order")
        kept[group] = [path for path, on in devices if on]
        for path in kept[group] if group in CONTRIBUTION_GROUPS else ():
            if path in owner:
                raise StudyError(f"{path} falls in both {owner[path]} and {group}")
            owner[path] = group
    missing = [path for path in order if path not in owner]
    if missing:
        raise StudyError(f"{len(missing)} devices fall in no group, the first {missing[0]}")
    if len(kept[ALL_GROUPS]) != len(order) or kept["none"]:
        raise StudyError(f"the all-groups copy keeps {len(kept[ALL_GROUPS])} of {len(order)} draws and the copy "
                         f"without groups {len(kept['none'])}")
    return {group: copies[group] for group in groups}, owner


def contribution_context(folder, corner, netlist):
    """Context of the data PI table at one corner with the given cell netlist"""
    import os

    if "SIGNOFF_HEADER" in os.environ:
        raise StudyError("the contribution study switches the cells' draws itself, so it cannot run under signoff")
    context = spice.Context(corner=corner, workdir=folder, cells=list(CONTRIBUTION_CELLS))
    context.netlist.write_text(netlist)
    return context


def table_difference(first, second, keys=("delay_ps", "clkb_spacing_ps")):
    """Largest difference of the named figures of two table runs (ps)"""
    import numpy as np

    return max(float(np.max(np.abs(np.asarray(first[key]) - np.asarray(second[key])))) for key in keys)


def contribution_checks(results):
    """Seed 1 of the all-groups copy against the product, and of the copy without groups against mismatch 0

    The bench's slicer pin and divider stand-ins lie outside the cells and
    keep their draws in the copy without groups, so that copy is held to the
    product at mismatch 0 by its pair spacing, and to the product by every
    figure once both run at mismatch 0.
    """
    checks = {"all_vs_product_ps": table_difference(results[(ALL_GROUPS, 1, 1)], results[("product", 1, 1)]),
              "none_vs_mismatch0_spacing_ps": table_difference(results[("none", 1, 1)], results[("product", 1, 0)],
                                                               ("clkb_spacing_ps",)),
              "none_vs_mismatch0_delay_ps": table_difference(results[("none", 1, 1)], results[("product", 1, 0)],
                                                             ("delay_ps",)),
              "none_at_mismatch0_vs_mismatch0_ps": table_difference(results[("none", 1, 0)],
                                                                    results[("product", 1, 0)])}
    log(f"check: all groups against the product netlist differ by {checks['all_vs_product_ps']:.3g} ps")
    log(f"check: no group against mismatch 0 differs by {checks['none_vs_mismatch0_spacing_ps']:.3g} ps in "
        f"spacing and {checks['none_vs_mismatch0_delay_ps']:.3g} ps in delay, the bench stand-ins' draws")
    log(f"check: no group at mismatch 0 against mismatch 0 differs by "
        f"{checks['none_at_mismatch0_vs_mismatch0_ps']:.3g} ps")
    failed = []
    if checks["all_vs_product_ps"] > SAME_TABLE_PS:
        failed.append(f"the all-groups copy moved the table by {checks['all_vs_product_ps']:.3g} ps")
    if checks["none_at_mismatch0_vs_mismatch0_ps"] > SAME_TABLE_PS:
        failed.append(f"the copy without groups moved the table at mismatch 0 by "
                      f"{checks['none_at_mismatch0_vs_mismatch0_ps']:.3g} ps")
    if checks["none_vs_mismatch0_spacing_ps"] > NO_MISMATCH_PS:
        failed.append(f"the copy without groups moved the pair spacing by "
                      f"{checks['none_vs_mismatch0_spacing_ps']:.3g} ps from mismatch 0, past {NO_MISMATCH_PS:g} ps")
    return checks, failed


def run_contributions(corner, seeds, workers=4, groups=None):
    """Data PI table over seeds 1 to seeds for each group with its draws alone, after the checks at seed 1"""
    import os

    import numpy as np

    from rowlock import pi

    groups = list(groups or list(CONTRIBUTION_GROUPS) + [ALL_GROUPS])
    folder = STUDY_ROOT / f"contributions_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.cell_netlist(CONTRIBUTION_CELLS)
    netlists, owner = group_netlists(text, sorted(set(groups) | {ALL_GROUPS, "none"}))
    counts = {group: sum(1 for name in owner.values() if name == group) for group in CONTRIBUTION_GROUPS}
    log(f"contributions: {len(owner)} draws in {len(counts)} groups, "
        + ", ".join(f"{group} {count}" for group, count in counts.items()))

    # Lay out the runs, the checks first, one folder for each netlist and mismatch
    netlists["product"] = text
    checked = [("product", 1, 1), (ALL_GROUPS, 1, 1), ("none", 1, 1), ("product", 1, 0), ("none", 1, 0)]
    runs = checked + [(group, seed, 1) for group in groups for seed in range(1, seeds + 1)
                      if (group, seed, 1) not in checked]
    contexts = {}
    for group, seed, mismatch in runs:
        name = group if mismatch else f"{group}_mismatch0"
        if name not in contexts:
            contexts[name] = contribution_context(folder / name, corner, netlists[group])

    def one(key):
        group, seed, mismatch = key
        name = group if mismatch else f"{group}_mismatch0"
        seeded = pi.header_copy(contexts[name], seed)
        seeded.workdir = folder / name / f"seed{seed}"
        Path(seeded.workdir).mkdir(parents=True, exist_ok=True)
        result = pi.delay_table(seeded, CONTRIBUTION_WHICH, mismatch)
        spacings = np.asarray(result["clkb_spacing_ps"])
        log(f"{name} seed {seed}: pair median {np.median(spacings):+.2f} ps, most positive {spacings.max():+.2f}, "
            f"most negative {spacings.min():+.2f}")
        return {"delay_ps": [float(value) for value in result["delay_ps"]],
                "clkb_spacing_ps": [float(value) for value in spacings]}

    commit, changed = commit_state()
    started = time.time()
    before = os.times()
    log(f"contributions: {len(runs)} table runs of the {CONTRIBUTION_WHICH} PI at {corner}, {workers} at once, "
        f"in {folder}")
    results, checks = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {key: pool.submit(one, key) for key in runs}
        try:
            for position, (key, job) in enumerate(jobs.items()):
                try:
                    results[key] = job.result()
                except (RuntimeError, ValueError) as error:
                    raise StudyError(f"{key[0]} seed {key[1]}: {error}") from error

                # Stop at a failed check before the groups' runs
                if position == len(checked) - 1:
                    checks, failed = contribution_checks(results)
                    if failed:
                        (folder / "checks.json").write_text(json.dumps({"checks": checks, "runs": {
                            f"{group} seed {seed} mismatch {mismatch}": value
                            for (group, seed, mismatch), value in results.items()}}, indent=2) + "\n")
                        raise StudyError("; ".join(failed) + ", so the copies do not keep each device's draw")
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    after = os.times()
    cpu = sum(after[index] - before[index] for index in range(4))

    spacings = {group: [results[(group, seed, 1)]["clkb_spacing_ps"] for seed in range(1, seeds + 1)]
                for group in groups}
    figures = {}
    if seeds >= 2:
        for group in groups:
            figures[group] = sign_statistics(spacings[group])
            log_signs(group, figures[group])
    else:
        log("contributions: one seed gives no sigma, so only each run's own figures are printed above")
    record = {"corner": corner, "seeds": seeds, "workers": workers, "which": CONTRIBUTION_WHICH,
              "groups": groups, "runs": len(runs), "commit": commit, "changed": changed,
              "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(started)),
              "cpu_minutes": round(cpu / 60, 1), "wall_minutes": round((time.time() - started) / 60, 1),
              "draws": counts, "checks": checks, "figures": figures, "spacings": spacings}
    (folder / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    log(f"contributions: {record['cpu_minutes']} CPU-minutes, {record['wall_minutes']} minutes")
    return record


CHECK_ROWS = {
    "all_vs_product_ps": ("All groups against the product netlist, delay and spacing", SAME_TABLE_PS),
    "none_vs_mismatch0_spacing_ps": ("No group against mismatch 0, spacing", NO_MISMATCH_PS),
    "none_vs_mismatch0_delay_ps": ("No group against mismatch 0, delay", None),
    "none_at_mismatch0_vs_mismatch0_ps": ("No group at mismatch 0 against mismatch 0, delay and spacing",
                                          SAME_TABLE_PS),
}


def write_contributions_table(record, out=None):
    corner, seeds = record["corner"], record["seeds"]
    groups, figures, checks = record["groups"], record["figures"], record["checks"]
    if sorted(groups) != sorted(list(CONTRIBUTION_GROUPS) + [ALL_GROUPS]) or set(figures) != set(groups):
        raise StudyError("the contribution table needs the figures of every group")
    if set(checks) != set(CHECK_ROWS):
        raise StudyError("the contribution table needs every check of the switched copies")
    changed = record["changed"]
    lines = [f"# PI mismatch contributions at {corner}", "",
             f"Written by `python3 -m rowlock.studies contributions --corner {corner} --seeds {seeds} "
             f"--workers {record['workers']}`, started {record['date']} at commit {record['commit']}"
             + (f" with uncommitted changes to {', '.join(changed)}" if changed else "")
             + f". Each row runs the {record['which']} PI table (schematic) over mismatch seeds 1 to {seeds} with "
             "the draws of one device group alone. Every other device of the PI and the clock buffer draws its "
             "mismatch times zero in a copy of the netlist, so it still calls agauss in the same order and each "
             "device keeps the draw it has in the product netlist. The slicer pin and divider stand-ins of the "
             "bench keep their draws in every row. The figures are the lag of clkb's rising edge behind half a "
             f"period after clk's at each of the 64 codes, in ps. The command made {record['runs']} table runs "
             f"in {record['cpu_minutes']:.0f} CPU-minutes.", "",
             "You can read a group's share of the spread from its sigmas against those of the all-groups row. "
             "Independent draws add in quadrature where the spacing moves linearly with them, so the group "
             "sigmas need not sum to the all-groups sigma.", "",
             "| Group | Draws | " + " | ".join(label for _, label in SIGN_ROWS) + " |",
             "|---|---|" + "---|" * len(SIGN_ROWS)]
    for group in list(CONTRIBUTION_GROUPS) + [ALL_GROUPS]:
        count = sum(record["draws"].values()) if group == ALL_GROUPS else record["draws"][group]
        cells = [format(figures[group][key], ".2f" if key.endswith("sigma") else "+.2f") for key, _ in SIGN_ROWS]
        lines.append(f"| {group_title(group)} | {count} | " + " | ".join(cells) + " |")
    lines += ["", "## Checks", "",
              "The checks run at seed 1 ahead of the groups, and the study stops when one fails. The all-groups "
              "row runs a copy in which every draw is kept and the selects are placed through renamed "
              "subcircuits. The copy without groups still carries the draws of the bench's stand-ins, so it is "
              "held to mismatch 0 by its pair spacing, and by every figure once both run at mismatch 0.", "",
              "| Check | Largest difference (ps) | Limit (ps) |", "|---|---|---|"]
    for key, (label, limit) in CHECK_ROWS.items():
        lines.append(f"| {label} | {checks[key]:.3g} | {'reported' if limit is None else f'{limit:g}'} |")
    return write_lines(lines, Path(out) if out else TABLE_ROOT / f"contributions_{corner}.md", "contributions")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a study at its corners, or write its table")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("names", nargs="+", choices=sorted(RUNS))
    table = commands.add_parser("table")
    table.add_argument("study", choices=sorted(STUDIES) + ["calibration", "far_end"])
    table.add_argument("--out")
    adopt = commands.add_parser("adopt", help="take a signoff run of this commit as a study run")
    adopt.add_argument("name", choices=sorted(RUNS))
    adopt.add_argument("--from", dest="source", required=True, help="signoff output folder, the one that holds spec/")
    adopt.add_argument("--command", dest="made_by", required=True, help="the command that made it, as the table names it")
    adopt.add_argument("--exit", dest="returncode", type=int, required=True, help="the exit status of that command")
    far_end = commands.add_parser("far-end", help="far-end limit at the corners and crossings (schematic)")
    far_end.add_argument("--workers", type=int, default=2, help="simulations at once, one core each")
    calibration = commands.add_parser("calibration")
    calibration.add_argument("--blocks-log", default=str(STUDY_ROOT / "baseline" / "signoff" / "spec" / "blocks"
                                                         / "tt" / "command.log"))
    calibration.add_argument("--blocks-note", help="how the table names the blocks log")
    pairs = commands.add_parser("pairs", help="PI tables over mismatch seeds at one corner")
    pairs.add_argument("--corner", default="ss")
    pairs.add_argument("--seeds", type=int, default=PAIR_SEEDS)
    pairs.add_argument("--workers", type=int, default=2, help="table runs at once, one core each")
    contributions = commands.add_parser("contributions", help="data PI table over mismatch seeds for each device group")
    contributions.add_argument("--corner", default="ss")
    contributions.add_argument("--seeds", type=int, default=CONTRIBUTION_SEEDS)
    contributions.add_argument("--workers", type=int, default=4, help="table runs at once, one core each")
    contributions.add_argument("--groups", help="comma-separated groups to run, every group and all unless named; "
                               "a run of some groups prints its figures and writes no table")
    args = parser.parse_args(argv)
    try:
        if args.command == "contributions":
            if args.seeds < 1 or args.workers < 1:
                raise StudyError("the contribution study needs at least one seed and one worker")
            groups = args.groups.split(",") if args.groups else list(CONTRIBUTION_GROUPS) + [ALL_GROUPS]
            for group in groups:
                group_rules(group)
            record = run_contributions(args.corner, args.seeds, args.workers, groups)
            if args.groups or args.seeds < 2:
                log("contributions: a run of some groups or of one seed writes no table")
            else:
                write_contributions_table(record)
            return 0
        if args.command == "pairs":
            if args.seeds < 2:
                raise StudyError("the pair study needs two or more seeds")
            write_pairs_table(run_pairs(args.corner, args.seeds, args.workers))
            return 0
        if args.command == "calibration":
            run_calibration(args.blocks_log, args.blocks_note)
            write_calibration_table()
            return 0
        if args.command == "far-end":
            if args.workers < 1:
                raise StudyError("the far-end study needs at least one worker")
            run_far_end(args.workers)
            write_far_end_table()
            return 0
        if args.command == "table" and args.study == "far_end":
            write_far_end_table(args.out)
            return 0
        if args.command == "table" and args.study == "calibration":
            write_calibration_table(args.out)
            return 0
        if args.command == "adopt":
            adopt_study(args.name, args.source, args.made_by, args.returncode)
            return 0
        if args.command == "run":
            # Start every run at once; each signoff sim spreads its own benches over the cores
            with ThreadPoolExecutor(max_workers=len(args.names)) as pool:
                records = list(pool.map(run_study, args.names))
            failed = [record["name"] for record in records if record["returncode"] != 0]
            if failed:
                log(f"signoff sim gave a non-zero exit for {', '.join(failed)}; their tables say so")
            return 0
        write_table(args.study, args.out)
        return 0
    except StudyError as error:
        log(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
