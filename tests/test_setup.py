"""Virtual environment"""

import re
import subprocess
import tomllib

from rowlock.spice import ROOT

VENV_PYTHON = "build/venv/bin/python"


def make_dry_run(*args):
    result = subprocess.run(["make", "--no-print-directory", "-n", *args], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_every_bench_command_runs_the_venv_python():
    print("reading the bench commands of signoff/rowlock.toml")
    with open(ROOT / "signoff" / "rowlock.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    assert benches
    for bench in benches:
        command = bench["command"].split()
        print(f"  {bench['name']}: {bench['command']}")
        assert command[0] == VENV_PYTHON
        assert command[1] == "-m" or (ROOT / command[1]).is_file()
        assert not any(word.startswith("/") for word in command)


def test_make_runs_the_venv_python():
    print("expanding the pytest target's recipe")
    assert make_dry_run("-W", "requirements.txt", "pytest")[-1] == f"{VENV_PYTHON} -m pytest -q tests"


def test_setup_builds_the_venv_and_installs_into_it():
    print("expanding the setup recipe with requirements.txt taken as changed")
    lines = make_dry_run("-W", "requirements.txt", "setup")
    assert lines[0] == "rm -rf build/venv"
    assert lines[1] == "python3 -m venv build/venv"
    assert lines[2].startswith(f"{VENV_PYTHON} -m pip install ")
    assert "--no-cache-dir -r requirements.txt" in lines[2]
    assert lines[3] == "touch build/venv/.setup"


def test_no_recipe_starts_another_python():
    print("reading every recipe line of the Makefile")
    recipes = [line.strip() for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("\t")]
    for line in recipes:
        if re.search(r"python|pytest", line) and line != "python3 -m venv $(VENV)":
            assert line.startswith("$(PYTHON) "), line
