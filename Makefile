# Rutmix build, simulation and checks

CELLS := lna mixer_core if_buffer bias
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
# KLayout's Python, with the klayout module that runs the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlists layout picture sim check test signoff clean

all: netlists layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, so make it first
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# The GDS is built, never committed
layout: build/mixer_core.gds

build/mixer_core.gds: layout/mixer_core.py
	@mkdir -p build
	$(KLAYOUT_PYTHON) layout/mixer_core.py $@

# The committed picture of the layout in doc/
picture: build/mixer_core.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/mixer_core.gds doc/mixer_core_layout.png

sim: netlists layout
	signoff sim signoff/rutmix.toml rx --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config; \
	done

check: netlists layout test signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
