# =============================================================================
# Makefile                Blovey build, simulation and sign-off
# =============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CELLS      := lo_buffer switch_quad ccii if_load bias
NETLISTS   := $(patsubst %,build/xschem/%.spice,$(CELLS))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAINCONFIG := signoff/blovey.toml
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN      := lo_buffer switch_quad ccii if_load bias
LAYOUTS    := $(patsubst %,build/layout/%.gds,$(DRAWN))

.PHONY: all netlists layout kit-rules setup sim bench test check crossings twotone-levels plots clean

all: netlists

# -----------------------------------------------------------------------------
# Leaf netlists from the schematics
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Drawn cells from their Magic scripts
# -----------------------------------------------------------------------------

layout: $(LAYOUTS)

# Magic exits with status 0 even when the script stops on an error. The GDS
# is written last, so a missing file is the failure. Magic also leaves
# EXTBlock and nSD off its rppd and rhigh cells, which are added afterwards.
build/layout/%.gds: layout/%.tcl blovey/resistor_marks.py | setup
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "layout of $* not written, see build/layout/$*.log"; exit 1; }
	$(PYTHON) -m blovey.resistor_marks $@ || { rm -f $@; exit 1; }

# latch-up tie distance and wide-line spacing on every drawn cell
kit-rules: $(LAYOUTS)
	$(PYTHON) -m blovey.kit_rules $(LAYOUTS)

# -----------------------------------------------------------------------------
# Simulation and tests
# -----------------------------------------------------------------------------

# main job: the conversion bench at the typical corner
sim: setup netlists layout
	signoff sim $(MAINCONFIG) conversion --corner tt

# one bench at one corner while designing: make bench BENCH=ac CORNER=ss_cold
BENCH  ?= conversion
CORNER ?= tt
bench: setup netlists layout
	signoff sim $(MAINCONFIG) $(BENCH) --corner $(CORNER)

# Python packages that the layout step, the measurement code and the tests
# import, installed into whichever python3 comes first on PATH
setup:
	@$(PYTHON) -c 'import numpy, pytest, klayout.db' 2>/dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy klayout

test: setup
	$(PYTHON) -m pytest -q tests

check: netlists layout test kit-rules
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# -----------------------------------------------------------------------------
# Recorded sweeps, outside CI
# -----------------------------------------------------------------------------

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold_high,ff_hot_low,ff_hot_low_wcs,ff_cold_high,sf_hot_low,fs_hot_low,sf_cold_high,fs_cold_high
JOBS      ?= 4
crossings: netlists layout
	@mkdir -p build
	signoff sim crossings/crossings.toml ac stability conversion startup --corner $(CROSSINGS) \
	    -j $(JOBS) --out build/signoff/crossings 2>&1 | tee build/crossings.log; \
	exit $${PIPESTATUS[0]}

# the model bench, whose whole-mixer run is the transistor two-tone run, at
# three tone levels and every locked corner
twotone-levels: netlists layout
	@mkdir -p build
	signoff sim $(MAINCONFIG) model --corner tt,ss_cold,ss_cold_lowrc,ss_hot,ff_hot --at rf_dbm=-35,-30,-25 \
	    -j $(JOBS) --out build/signoff/twotone_levels 2>&1 | tee build/twotone_levels.log; \
	exit $${PIPESTATUS[0]}

# -----------------------------------------------------------------------------
# Datasheet plots
# -----------------------------------------------------------------------------

# PLOTS names a subset (make plots PLOTS="if_response layout"), and every plot
# named needs its input. matplotlib is installed by this target only, because
# CI draws no plots.
VALUES  ?= build/signoff/blovey/spec/values.csv
AC      ?= build/signoff/plots_ac/spec/ac
TWOTONE ?= build/signoff/twotone_levels/spec/model/tt_rf_dbm_-30.0/front.raw
PLOTS   ?=
plots: layout
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib numpy klayout
	@mkdir -p doc/plots
	$(PYTHON) -m blovey.plots $(PLOTS) --values $(VALUES) --ac $(AC) --twotone $(TWOTONE) \
	    --layout build/layout --layer-properties $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
	    --out doc/plots

clean:
	rm -rf build
