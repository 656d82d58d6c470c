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

.PHONY: all netlists schematics sim bench test check clean

all: netlists

# -----------------------------------------------------------------------------
# Leaf netlists from the schematics
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Simulation and tests
# -----------------------------------------------------------------------------

# main job: the conversion bench at the typical corner
sim: netlists
	signoff sim $(MAINCONFIG) conversion --corner tt

# one bench at one corner while designing: make bench BENCH=ac CORNER=ss_cold
BENCH  ?= conversion
CORNER ?= tt
bench: netlists
	signoff sim $(MAINCONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

check: netlists test
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# -----------------------------------------------------------------------------
# Generated schematics
# -----------------------------------------------------------------------------
# ccii, if_load, bias and lo_buffer are typed out by scripts so that every
# label lands on its pin; switch_quad is hand-written.

schematics:
	$(PYTHON) xschem/generators/ccii.py
	$(PYTHON) xschem/generators/if_load_bias.py
	$(PYTHON) xschem/generators/lo_buffer.py
