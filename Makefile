# bailrail build, tests and sign-off

SHELL := bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all generated check-generated test main signoff clean

all: ctrl generated

include flow/Makefile.ctrl

# netlists and bench inputs that scripts type out; committed, and remade here
generated:
	tclsh cells/array.tcl
	tclsh macro/tops.tcl
	tclsh benches/stimulus.tcl

check-generated: generated
	git diff --exit-code -- cells/array.spice macro benches/stim

# pytest and matplotlib in a venv of our own, on top of the system's NumPy
$(VENV)/ready:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest matplotlib
	touch $@

test: all $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# the whole macro writes, retains and reads a checkerboard at typical
main: all $(VENV)/ready
	signoff sim signoff/bailrail.toml pattern_full --corner tt --at pat=0
	$(PYTHON) benches/plot_waves.py build/signoff/bailrail.sim.pattern_full/spec/pattern_full build/main/pattern_full.png

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
