# rowlock build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all setup build tables ladder plots datasheet lane logic synth flow pytest signoff test wireload cross calibration far-end pairs contributions studies clean

all: build

# Build the virtual environment once, and again when requirements.txt changes
setup: $(VENV)/.setup

$(VENV)/.setup: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# Build from source
build: setup tables ladder

tables: setup
	$(PYTHON) -m rowlock.tables --out build/tables

ladder: setup
	$(PYTHON) -m channel.make_ladder --out build/channel/stripline_ladder.spice

# PRBS7 through channel and transistor lane at one corner, printing each step
lane: build
	$(PYTHON) -m rowlock.lane lane --corner $(CORNER)

# Logic bench and reset test around the model
logic: setup
	$(PYTHON) tests/logic/run.py

# Map the logic to the kit's cells
synth: setup
	yosys -q -c rtl/synth.tcl

# Place and route the logic on the stock OpenROAD flow, in build/flow
FLOW_CORES ?= 1
flow: setup
	$(PYTHON) -m rowlock.flow --cores $(FLOW_CORES)

# Refresh the committed plots from the last runs under build/, or from a signoff output folder (RUN=folder)
plots: setup
	$(PYTHON) -m channel.plot
	$(PYTHON) -m rowlock.plots $(if $(RUN),--run $(RUN))

# Write doc/datasheet.md from a signoff output folder (RUN=folder NAME="CI run of commit abc1234")
datasheet: setup
	@test -n "$(RUN)" -a -n "$(NAME)" || { echo "give RUN=folder and NAME=\"run name\""; exit 1; }
	$(PYTHON) -m rowlock.datasheet --run $(RUN) --name "$(NAME)"

# Studies outside CI, their tables committed under doc/studies
wireload: build
	$(PYTHON) -m rowlock.studies run baseline wscale2
	$(PYTHON) -m rowlock.studies table wireload

cross: build
	$(PYTHON) -m rowlock.studies run baseline slow_cold fast_hot_low passives_low passives_high
	$(PYTHON) -m rowlock.studies table cross

# Far-end differential during calibration at tt, with the baseline's blocks log unless another is named
BLOCKS_LOG ?= build/studies/baseline/signoff/spec/blocks/tt/command.log
calibration: build
	$(PYTHON) -m rowlock.studies calibration --blocks-log $(BLOCKS_LOG)

# Far-end limit at tt, ss, ff and the four crossings, two simulations at once
far-end: build
	$(PYTHON) -m rowlock.studies far-end --workers 2

# Clock pair spacing of both PI tables over 10 mismatch seeds at ss
pairs: build
	$(PYTHON) -m rowlock.studies pairs --corner ss --seeds 10

# Data pair spacing at ss over 10 mismatch seeds with each PI device group's draws alone
contributions: build
	$(PYTHON) -m rowlock.studies contributions --corner ss --seeds 10

# Every study from one baseline run
studies: build
	$(PYTHON) -m rowlock.studies run baseline wscale2 slow_cold fast_hot_low passives_low passives_high
	$(PYTHON) -m rowlock.studies table wireload
	$(PYTHON) -m rowlock.studies table cross
	$(PYTHON) -m rowlock.studies calibration
	$(PYTHON) -m rowlock.studies far-end --workers 2

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/rowlock.toml

# The README's test command
test: build synth pytest signoff

clean:
	rm -rf build
