# bailrail build, tests and sign-off

SHELL := bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all generated check-generated test main drv-fit drv-sizing signoff clean

all: ctrl generated

include flow/Makefile.ctrl

# netlists and bench inputs that scripts type out; committed, and remade here
generated:
	tclsh cells/array.tcl
	tclsh macro/tops.tcl
	tclsh benches/stimulus.tcl

check-generated: generated
	git diff --exit-code -- cells/array.spice macro benches/stim

test: all
	$(PYTHON) -m pytest -q tests

# the whole macro writes, retains and reads a checkerboard at typical
main: all
	signoff sim signoff/bailrail.toml pattern_full --corner tt --at pat=0
	$(PYTHON) benches/plot_waves.py build/signoff/bailrail.sim.pattern_full/spec/pattern_full build/main/pattern_full.png

# DRV fit of the bitcell at typical, 27 and 85 C; the fitted devices land in drv_fit.txt of each run
DRV_FIT_RUN := build/signoff/bailrail.sim.drv_fit
drv-fit:
	signoff sim -j 2 signoff/bailrail.toml drv_fit --corner tt --at temp=27,85
	cat $(DRV_FIT_RUN)/spec/drv_fit/*/drv_fit.txt

# the model over candidate pull-down and pull-up sizes, on the models and options of the 85 C fit
drv-sizing: drv-fit
	mkdir -p build/drv_sizing
	SPICE_USERINIT_DIR=$(CURDIR)/$(DRV_FIT_RUN)/spice $(PYTHON) model/drv_sizing.py --temp 85 \
		--header $(DRV_FIT_RUN)/spec/drv_fit/tt_temp_85.0/header.spice > build/drv_sizing/table.md
	cat build/drv_sizing/table.md

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
