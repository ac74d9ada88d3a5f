"""Committed plots from the last runs"""

import argparse
import csv
import shutil
import sys
from pathlib import Path

from rowlock import spice

CORNERS = ("tt", "ss", "ff")
IMAGES = spice.ROOT / "doc" / "img"
BUILD = spice.ROOT / "build"
SIZE_LIMIT = 100 * 1024
TRACE_COLUMNS = ["word", "state", "trim_d0", "trim_d1", "trim_e0", "trim_e1", "pid", "pie"]
TRACE_IMAGE = "training_trace.png"
STATE_NAMES = {0: "reset", 1: "calibrate", 2: "wait", 3: "acquire", 4: "track", 5: "idle", 7: "failed"}
CODES = 64

# Each plot, and the run folders that may hold it, standalone runs first
SOURCES = {
    "lane_eye_{corner}.png": ["runs/{corner}", "signoff/rowlock/spec/lane/{corner}"],
    "stat_eye_{corner}.png": ["blocks/{corner}", "signoff/rowlock/spec/blocks/{corner}"],
    "bathtub_{corner}.png": ["blocks/{corner}", "signoff/rowlock/spec/blocks/{corner}"],
}

# The same plots in a signoff output folder
RUN_SOURCES = {
    "lane_eye_{corner}.png": "spec/lane/{corner}",
    "stat_eye_{corner}.png": "spec/blocks/{corner}",
    "bathtub_{corner}.png": "spec/blocks/{corner}",
}


class PlotError(RuntimeError):
    """A plot cannot be made from its input"""


def newest(name, folders, corner):
    """The newest copy of a plot among its run folders, or None"""
    found = [BUILD / folder.format(corner=corner) / name for folder in folders]
    found = [path for path in found if path.is_file()]
    return max(found, key=lambda path: path.stat().st_mtime) if found else None


def read_trace(path):
    """Columns of a training trace, one row a word, as lists of integers"""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != TRACE_COLUMNS:
        raise PlotError(f"{path}: the header must be {','.join(TRACE_COLUMNS)}")
    columns = {name: [] for name in TRACE_COLUMNS}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(TRACE_COLUMNS):
            raise PlotError(f"{path} line {number}: {len(fields)} fields, not {len(TRACE_COLUMNS)}")
        for name, text in zip(TRACE_COLUMNS, fields):
            try:
                columns[name].append(int(text))
            except ValueError:
                raise PlotError(f"{path} line {number}: {name} {text!r} is not an integer") from None
    if not columns["word"]:
        raise PlotError(f"{path} holds no words")
    if any(later <= earlier for earlier, later in zip(columns["word"], columns["word"][1:])):
        raise PlotError(f"{path}: the words do not rise")
    return columns


def plot_trace(path, image):
    """State, trims and PI codes against words, in three stacked panels"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = read_trace(path)
    words = columns["word"]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.0), dpi=90)

    # Draw the state codes
    axes[0].step(words, columns["state"], where="post", color="black", linewidth=1.2)
    axes[0].set_ylabel("state")
    axes[0].set_yticks(list(STATE_NAMES), [f"{code} {name}" for code, name in STATE_NAMES.items()], fontsize=7)
    axes[0].set_ylim(-0.5, 7.5)

    # Draw the four trims
    for name in ("trim_d0", "trim_d1", "trim_e0", "trim_e1"):
        axes[1].step(words, columns[name], where="post", label=name.removeprefix("trim_"), linewidth=1.0)
    axes[1].set_ylabel("trim (LSB)")
    axes[1].set_ylim(-8.5, 7.5)
    axes[1].legend(fontsize=7, ncol=4, loc="upper right")

    # Draw the PI codes, broken where they wrap
    for name in ("pid", "pie"):
        axes[2].plot(*wrapped(words, columns[name]), label=name, linewidth=1.0)
    axes[2].set_ylabel("PI code")
    axes[2].set_ylim(-1, 64)
    axes[2].set_xlabel("word (clk_word cycles)")
    axes[2].legend(fontsize=7, ncol=2, loc="upper right")

    for axis in axes:
        axis.grid(True, linewidth=0.4)
    axes[0].set_title("Training trace of the logic bench (RTL on the model)", fontsize=9)
    figure.tight_layout()
    image = Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    plt.close(figure)
    return image


def wrapped(words, codes):
    """Words and codes with a gap wherever the code wraps, so that no line crosses the panel"""
    xs, ys = [], []
    for index, (word, code) in enumerate(zip(words, codes)):
        if index and abs(code - codes[index - 1]) > CODES // 2:
            xs.append(float("nan"))
            ys.append(float("nan"))
        xs.append(word)
        ys.append(code)
    return xs, ys


def trace_source(run):
    """The training trace of a signoff output folder, else of the last logic bench"""
    candidates = []
    if run:
        candidates.append(Path(run) / "spec" / "logic" / "tt" / "training_trace.csv")
    candidates.append(BUILD / "logic" / "training_trace.csv")
    for path in candidates:
        if path.is_file():
            return path
    return None


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(spice.ROOT) if path.is_relative_to(spice.ROOT) else path


def check_size(image):
    size = Path(image).stat().st_size
    print(f"  {Path(image).name}: {size // 1024} kB", flush=True)
    if size > SIZE_LIMIT:
        print(f"  {Path(image).name} is above {SIZE_LIMIT // 1024} kB, so it should be drawn smaller", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rowlock.plots", description="refresh the plots in doc/img")
    parser.add_argument("--run", help="signoff output folder to take the plots from, the one that holds spec/")
    args = parser.parse_args(argv)
    if args.run and not (Path(args.run) / "spec").is_dir():
        print(f"{args.run} holds no spec folder, so it is not a signoff output folder", flush=True)
        return 1

    # Copy the eyes and bathtubs
    IMAGES.mkdir(parents=True, exist_ok=True)
    missing = []
    for pattern, folders in SOURCES.items():
        for corner in CORNERS:
            name = pattern.format(corner=corner)
            if args.run:
                source = Path(args.run) / RUN_SOURCES[pattern].format(corner=corner) / name
                source = source if source.is_file() else None
            else:
                source = newest(name, folders, corner)
            if source is None:
                missing.append(name)
                continue
            shutil.copyfile(source, IMAGES / name)
            print(f"copied {shown(source)} to doc/img/{name}", flush=True)
            check_size(IMAGES / name)
    for name in missing:
        print(f"no run has made {name} yet, so doc/img keeps what it has", flush=True)

    # Draw the training trace
    trace = trace_source(args.run)
    if trace is None:
        print("no training_trace.csv in the run or in build/logic, so no training trace is drawn", flush=True)
    else:
        try:
            image = plot_trace(trace, IMAGES / TRACE_IMAGE)
        except PlotError as error:
            print(f"error: {error}", flush=True)
            return 1
        print(f"drew {shown(image)} from {shown(trace)}", flush=True)
        check_size(image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
