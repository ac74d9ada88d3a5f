# rowlock build and checks

PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all build tables ladder pi plots lane pytest signoff test clean

all: build

# Build from source
build: tables ladder pi

tables:
	$(PYTHON) -m rowlock.tables --out build/tables

ladder:
	$(PYTHON) -m channel.make_ladder --out build/channel/stripline_ladder.spice

pi:
	mkdir -p build/circuits
	$(PYTHON) circuits/gen/make_pi.py --out build/circuits/pi.spice

plots:
	$(PYTHON) -m channel.plot

# PRBS7 through channel and transistor lane at one corner
lane:
	signoff sim signoff/rowlock.toml lane --corner $(CORNER)
	cp build/signoff/rowlock.sim.lane/spec/lane/$(CORNER)/lane_eye_$(CORNER).png doc/img/

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/rowlock.toml

# The README's test command
test: build pytest signoff

clean:
	rm -rf build
