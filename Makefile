# bailrail build, tests and sign-off

SHELL := bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all generated check-generated test main signoff clean layout rules wire-loads layout-plot drv-fit drv-sizing

all: ctrl generated layout

include flow/Makefile.ctrl

# netlists and bench inputs that scripts type out; committed, and remade here
generated:
	tclsh cells/array.tcl
	tclsh macro/tops.tcl
	tclsh benches/stimulus.tcl

check-generated: generated
	git diff --exit-code -- cells/array.spice macro benches/stim

# bitcell and array drawn in Magic, and the array's schematic for LVS (no estimated wire loads)
layout:
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/array.tcl
	tclsh cells/array.tcl -bare build/layout/array.spice

# our own measurement of LU.b and the wide-metal spacing rules on the drawn array
rules: layout
	$(KLAYOUT_PYTHON) layout/rule_check.py build/layout/array.gds

# wire capacitance of one bitline pair, a wordline and VDDA in the extracted array
wire-loads: layout
	signoff extract signoff/array.toml array
	tclsh layout/wire_loads.tcl build/extracted/array.spice BL0 BLB0 WL0 VDDA

# picture of the drawn array for the documentation
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/array.gds doc/plots/array_layout.png --window=-2.5,-1.2,13.5,10 --width 800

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

# DRV fit of the bitcell at typical, 27 and 85 C; the fitted devices land in drv_fit.txt of each run
DRV_FIT_RUN := build/signoff/bailrail.sim.drv_fit
drv-fit:
	signoff sim -j 2 signoff/bailrail.toml drv_fit --corner tt --at temp=27,85
	cat $(DRV_FIT_RUN)/spec/drv_fit/*/drv_fit.txt

# the model over candidate pull-down and pull-up sizes, on the models and options of the 85 C fit
drv-sizing: drv-fit $(VENV)/ready
	mkdir -p build/drv_sizing
	SPICE_USERINIT_DIR=$(CURDIR)/$(DRV_FIT_RUN)/spice $(PYTHON) model/drv_sizing.py --temp 85 \
		--header $(DRV_FIT_RUN)/spec/drv_fit/tt_temp_85.0/header.spice > build/drv_sizing/table.md
	cat build/drv_sizing/table.md

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
