#!/usr/bin/env python3
"""Logic bench and reset test"""

import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from rowlock import rtl  # noqa: E402

BENCH_FIGURES = ("failures", "cases")
RESET_FIGURE = "reset_unknown_outputs"
FIGURES = BENCH_FIGURES + (RESET_FIGURE,)


def log(message):
    print(f"[logic] {message}", flush=True)


def workdir():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def stream(command, cwd, log_path):
    """Run a command, echo its output without the figure lines, and keep all of it in a log"""
    lines = []
    with open(log_path, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
        for line in process.stdout:
            handle.write(line)
            lines.append(line)
            name = line.split("=")[0].strip()
            if name not in FIGURES:
                print(line, end="", flush=True)
        status = process.wait()
    return status, "".join(lines)


def run_bench(folder):
    log("cocotb bench on Icarus around the lane model")
    command = [sys.executable, str(Path(__file__).resolve()), "--bench-only", str(folder / "bench")]
    status, text = stream(command, ROOT, folder / "bench.log")
    if status != 0:
        raise rtl.RtlError(f"the bench exited with status {status} (see {folder / 'bench.log'})")
    return rtl.read_figures(text, BENCH_FIGURES)


def run_reset(folder):
    log("reset test on Icarus")
    rtl.check_tools()
    image = folder / "reset.vvp"
    build = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", "rowlock_reset_tb",
             str(HERE / "reset_tb.sv"), *map(str, rtl.sources())]
    status, _ = stream(build, folder, folder / "reset_build.log")
    if status != 0:
        raise rtl.RtlError(f"iverilog failed with status {status} on the reset test")
    status, text = stream(["vvp", "-n", str(image)], folder, folder / "reset.log")
    if status != 0:
        raise rtl.RtlError(f"vvp failed with status {status} on the reset test")
    return rtl.read_figures(text, (RESET_FIGURE,))


def bench_only(folder):
    """Inner run: the cocotb bench alone, its output on stdout"""
    names = rtl.run_cocotb("cases", folder, python_path=[HERE], extra_env={"ROWLOCK_TRACE": str(folder.parent)})
    if names != ["bench"]:
        raise rtl.RtlError(f"the bench ran tests {names}, not the one bench")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--bench-only":
        bench_only(Path(sys.argv[2]))
        return 0

    started = time.time()
    folder = workdir()
    log(f"working in {folder}")
    figures = {}
    status = 0
    for step in (run_bench, run_reset):
        try:
            figures.update(step(folder))
        except rtl.RtlError as error:
            log(f"error: {error}")
            status = 1

    usage = os.times()
    log(f"CPU time {usage.user + usage.system + usage.children_user + usage.children_system:.1f} s, "
        f"wall time {time.time() - started:.1f} s")
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]}", flush=True)
        else:
            log(f"no figure for {name}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
