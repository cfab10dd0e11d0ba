# bailrail build, tests and sign-off

SHELL := bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all generated check-generated test main signoff clean layout crit rules wire-loads layout-plot drv-fit drv-sizing crossings sense-margin power-breakdown

all: ctrl generated layout crit

include flow/Makefile.ctrl

# netlists and bench inputs that scripts type out; committed, and remade here
generated:
	tclsh cells/array.tcl
	tclsh macro/tops.tcl
	tclsh benches/stimulus.tcl

check-generated: generated
	git diff --exit-code -- cells/array.spice macro benches/stim

# bitcell and array drawn in Magic, and the array's schematic for LVS
layout:
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/array.tcl
	tclsh cells/array.tcl build/layout/array.spice

# the critical section, written from the extracted array
crit: layout
	signoff extract signoff/array.toml array
	tclsh cells/crit_section.tcl build/extracted/array.spice build/crit/array_crit.spice BL15 BLB15 WL15 VDDA BL0 RBL WLR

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

# Block testbenches and the access bench once at the crossings of the corners, outside CI. Every
# crossing runs even when an earlier one fails, and the target fails at the end if any did.
BLOCK_CROSSINGS := ss/wcs/1.08/-20 ss/bcs/1.08/-20 ss/bcs/1.08/85 ss/wcs/1.08/85 ff/bcs/1.08/85 ff/wcs/1.08/85 \
	ff/wcs/1.32/85 sf/typ/1.08/-20 sf/typ/1.08/85 fs/typ/1.08/-20 fs/typ/1.08/85

crossings: all $(VENV)/ready
	rm -rf build/crossings && mkdir -p build/crossings
	status=0; \
	for crossing in $(BLOCK_CROSSINGS); do \
		log=build/crossings/blocks_$$(echo $$crossing | tr / _).log; \
		BLOCK_CROSSING=$$crossing $(PYTHON) -m pytest -q -rA -s -k "senseamp or headers" tests/test_blocks.py > $$log 2>&1 \
			|| status=1; \
		echo "blocks $$crossing: $$(tail -n 1 $$log)"; \
	done; \
	signoff sim benches/records.toml access --corner ss_passives_bcs --at vdd=1.08 --at temp=-20,85 -j 2 \
		--out build/crossings/access_ss || status=1; \
	signoff sim benches/records.toml access --corner ff_hot,ff_passives_wcs --at vdd=1.08 --at temp=85 -j 2 \
		--out build/crossings/access_ff || status=1; \
	signoff sim benches/records.toml access --corner sf_cold,fs_hot --at vdd=1.08 --at temp=-20,85 -j 2 \
		--out build/crossings/access_skewed || status=1; \
	exit $$status

# Bitline split at SAE (ss_cold, ff_hot), then the sense amplifier's offset (40 samples), kickback and
# noise at each corner
SENSE_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot

sense-margin: all
	signoff sim benches/records.toml sae_split --corner ss_cold,ff_hot -j 2 --out build/sense_margin/split
	signoff sim benches/records.toml sense_offset --corner $(SENSE_CORNERS) -j 2 --out build/sense_margin/offset
	signoff sim benches/records.toml sense_kickback --corner $(SENSE_CORNERS) -j 2 --out build/sense_margin/kickback
	signoff sim benches/records.toml sense_noise --corner $(SENSE_CORNERS) -j 2 --out build/sense_margin/noise

# supply current by block over one write and one read of the active program, at typical
POWER_RUN := build/power/run
power-breakdown: all
	tclsh benches/power_breakdown.tcl meter macro/bailrail.spice bailrail build/power/bailrail_metered.spice \
		build/power/meters.inc xdut write read edge
	signoff sim benches/records.toml power_breakdown --corner tt --out $(POWER_RUN)
	tclsh benches/power_breakdown.tcl table $(POWER_RUN)/spec/power_breakdown/tt/run.log 1.2 > build/power/table.md
	cat build/power/table.md

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
