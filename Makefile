# Rutmix build, simulation and checks

CELLS := lna mixer_core if_buffer bias trim_comparator
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
# KLayout's Python, with the klayout module that runs the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlists layout model picture sim check test signoff clean crossings gain_table trim_mismatch model_records

all: netlists layout model

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, so make it first
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# The GDS is built, never committed
layout: build/mixer_core.gds build/lna.gds

# Each script gets its own TMPDIR, because the kit's PyCell library writes and deletes a fixed
# file name in the temporary folder, and two layouts built at once remove each other's copy.
build/mixer_core.gds: layout/mixer_core.py layout/drawing.py
	@mkdir -p build/tmp_mixer_core
	TMPDIR=$(CURDIR)/build/tmp_mixer_core $(KLAYOUT_PYTHON) layout/mixer_core.py $@

# The LNA's sizes come from its netlist, so a retune in the schematic moves the layout too
build/lna.gds: layout/lna.py layout/drawing.py build/lna.spice
	@mkdir -p build/tmp_lna
	TMPDIR=$(CURDIR)/build/tmp_lna $(KLAYOUT_PYTHON) layout/lna.py $@ --netlist build/lna.spice

# Verilog-A model of the chain, compiled by OpenVAF
model: build/rutmix_rx.osdi

build/rutmix_rx.osdi: model/rutmix_rx.va
	@mkdir -p build
	openvaf $< -o $@

# The committed pictures of the layouts in doc/
picture: build/mixer_core.gds build/lna.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/mixer_core.gds doc/mixer_core_layout.png
	$(KLAYOUT_PYTHON) layout/picture.py build/lna.gds doc/lna_layout.png

sim: netlists layout
	signoff sim signoff/rutmix.toml rx --corner tt

test:
	$(PYTHON) -m pytest -q tests

# The three configurations run side by side, each into its own log, which is printed whole
# once its run ends; the target fails if any run fails. signoff/rutmix.toml holds the long
# path (its spec group, then its faults), so it takes every core. The other two run at a
# lower priority on a few cores each, so that they mostly fill the cores that the long path
# leaves idle and the mixer core's 20 samples do not trail behind it on one core.
SIGNOFF_CONFIGS := $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml))))
# Cores and niceness of each run; a configuration not named takes one core at niceness 10
SIGNOFF_CORES := rutmix=8 mixer_core=3 lna=2
SIGNOFF_NICE := rutmix=0
SIGNOFF_LOGS := build/signoff_logs

signoff: netlists layout model
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS)
	@for config in $(SIGNOFF_CONFIGS); do \
	  [ -f signoff/$$config.toml ] || { echo "no configuration signoff/$$config.toml"; exit 1; }; \
	  cores=$$(echo "$(SIGNOFF_CORES)" | tr ' ' '\n' | sed -n "s/^$$config=//p"); \
	  priority=$$(echo "$(SIGNOFF_NICE)" | tr ' ' '\n' | sed -n "s/^$$config=//p"); \
	  cores=$${cores:-1}; priority=$${priority:-10}; \
	  ( nice -n $$priority signoff run signoff/$$config.toml -j $$cores > $(SIGNOFF_LOGS)/$$config.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$config.exit ) & \
	done; \
	left="$(SIGNOFF_CONFIGS)"; failed=""; \
	while [ -n "$$left" ]; do \
	  sleep 5; waiting=""; \
	  for config in $$left; do \
	    if [ -f $(SIGNOFF_LOGS)/$$config.exit ]; then \
	      echo "== signoff run signoff/$$config.toml"; cat $(SIGNOFF_LOGS)/$$config.log; \
	      [ "$$(cat $(SIGNOFF_LOGS)/$$config.exit)" = 0 ] || failed="$$failed $$config"; \
	    else waiting="$$waiting $$config"; fi; \
	  done; \
	  left="$$waiting"; \
	done; \
	wait; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

check: netlists layout model test signoff
	@echo "== signoff/pending"; cat signoff/pending

# Records outside CI: each crossing's benches in their own run folders, three at a time,
# then the worst-combination search's benches at the locked corners and the search's
# own corners. A bench that misses is recorded; one that cannot run fails the target
# after the record is written.
RECORD_JOBS := 3
CROSSING_BENCHES := rx s11 p1db stress stab startup vb_lo_loop band
SEARCH_BENCHES := rx stress band
SEARCH_CONFIG := records/combinations.toml
CROSSINGS_RUN := build/records/crossings

crossings: netlists layout
	@rm -rf $(CROSSINGS_RUN); mkdir -p $(CROSSINGS_RUN) doc
	$(PYTHON) -m rutmix.records corners records/crossings.toml | tr ',' '\n' | \
	  xargs -P $(RECORD_JOBS) -I{} sh -c '\
	    signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner {} --samples 0 -j 1 \
	      --out $(CROSSINGS_RUN)/{} > $(CROSSINGS_RUN)/{}.log 2>&1; \
	    signoff sim records/crossings.toml lo_ft --corner {} --samples 2 -j 1 \
	      --out $(CROSSINGS_RUN)/{}.lo_ft > $(CROSSINGS_RUN)/{}.lo_ft.log 2>&1; \
	    echo "crossing {} done"'
	signoff sim $(SEARCH_CONFIG) $(SEARCH_BENCHES) --corner $(LOCKED),$(SEARCH_CORNERS) --samples 0 \
	  -j $(RECORD_JOBS) --out $(CROSSINGS_RUN)/search > $(CROSSINGS_RUN)/search.log 2>&1 || true
	$(PYTHON) -m rutmix.records crossings records/crossings.toml $(CROSSINGS_RUN) doc/crossings.md \
	  --benches "$(CROSSING_BENCHES) lo_ft" --search $(SEARCH_CONFIG) --search-run $(CROSSINGS_RUN)/search

# The search's own corners, generated from the locked corners and the crossings
.PHONY: combination_corners combinations_gain

combination_corners:
	$(PYTHON) -m rutmix.records corner-file records/crossings.toml records/combination_corners.toml

# Design loop outside CI: the trim code and the trimmed gain alone at every condition of
# the crossings record, into build/ and never into doc/
COMBINATIONS_GAIN_RUN := build/records/combinations_gain

combinations_gain: netlists layout
	@rm -rf $(COMBINATIONS_GAIN_RUN); mkdir -p $(COMBINATIONS_GAIN_RUN)
	signoff sim $(SEARCH_CONFIG) gain --corner $(ALL_CONDITIONS) --samples 0 -j $(RECORD_JOBS) \
	  --out $(COMBINATIONS_GAIN_RUN) > $(COMBINATIONS_GAIN_RUN).log 2>&1 || true
	$(PYTHON) -m rutmix.records combinations-gain $(SEARCH_CONFIG) records/crossings.toml $(COMBINATIONS_GAIN_RUN) \
	  $(COMBINATIONS_GAIN_RUN).md
	@cat $(COMBINATIONS_GAIN_RUN).md

# Record outside CI: the chain's block gains at the trimmed and a fixed code, and the LNA's
# gain at every code, at the locked corners and with ss_hot's factors one at a time; the LNA
# over the band at the trimmed code, and the typical parts of the first-order estimate.
# The run folders keep the commit that the runs were made at, for the record to name.
GAIN_RUN := build/records/gain_table
LOCKED = $(shell $(PYTHON) -m rutmix.records corners --included records/crossings.toml)
CROSSING_CORNERS = $(shell $(PYTHON) -m rutmix.records corners records/crossings.toml)
SEARCH_CORNERS = $(shell $(PYTHON) -m rutmix.records corners records/combination_corners.toml)
ALL_CONDITIONS = $(shell $(PYTHON) -m rutmix.records corners --included $(SEARCH_CONFIG))
LNA_CORNERS = $(shell $(PYTHON) -m rutmix.records corners records/lna.toml)
SIM_RECORD = signoff sim --samples 0 -j $(RECORD_JOBS)

.PHONY: gain_table_record

gain_table: netlists layout
	@rm -rf $(GAIN_RUN); mkdir -p $(GAIN_RUN) doc
	git describe --always --dirty > $(GAIN_RUN)/commit
	$(SIM_RECORD) records/lna.toml gain_parts --corner $(LOCKED),$(LNA_CORNERS) \
	  --out $(GAIN_RUN)/parts > $(GAIN_RUN)/parts.log 2>&1 || true
	$(SIM_RECORD) records/lna.toml lna_trimmed --corner $(LOCKED) \
	  --out $(GAIN_RUN)/trimmed > $(GAIN_RUN)/trimmed.log 2>&1 || true
	$(SIM_RECORD) records/lna.toml stage_parts --corner tt \
	  --out $(GAIN_RUN)/stages > $(GAIN_RUN)/stages.log 2>&1 || true
	$(MAKE) gain_table_record GAIN_COMMAND="make gain_table RECORD_JOBS=$(RECORD_JOBS)"

# The record alone, from the run folders of the last make gain_table
GAIN_COMMAND ?= make gain_table

gain_table_record:
	$(PYTHON) -m rutmix.records gain-table --config records/lna.toml --stages records/stages.toml \
	  --parts $(GAIN_RUN)/parts --trimmed $(GAIN_RUN)/trimmed --stage-parts $(GAIN_RUN)/stages \
	  --run-commit "$$(cat $(GAIN_RUN)/commit)" --command "$(GAIN_COMMAND)" doc/gain_table.md

# Record outside CI: the trimmed chain over 20 mismatch samples at tt, ss_cold and ss_hot, each
# sample with its own trim sweep.
MISMATCH_RUN := build/records/trim_mismatch

trim_mismatch: netlists layout
	@rm -rf $(MISMATCH_RUN); mkdir -p $(MISMATCH_RUN) doc
	for corner in tt ss_cold ss_hot; do \
	  signoff sim records/trim_mismatch.toml rx --corner $$corner --samples 20 -j $(RECORD_JOBS) \
	    --out $(MISMATCH_RUN)/$$corner > $(MISMATCH_RUN)/$$corner.log 2>&1 || true; \
	done
	$(PYTHON) -m rutmix.mismatch doc/trim_mismatch.md tt=$(MISMATCH_RUN)/tt ss_cold=$(MISMATCH_RUN)/ss_cold \
	  ss_hot=$(MISMATCH_RUN)/ss_hot \
	  --command "make trim_mismatch" --config records/trim_mismatch.toml

# Record outside CI: the trim search on transistors (the trim_loop bench) at every condition
# of the worst-combination search, which holds the locked corners and the crossings, and over
# 20 mismatch samples at tt and ss_cold. A run that fails is listed in the record as an error.
TRIM_LOOP_RUN := build/records/trim_loop
TRIM_LOOP_COMMAND ?= make trim_loop_records
# A sentence for the record's first paragraph, on what the runs leave out or cannot show
TRIM_LOOP_NOTE ?=

.PHONY: trim_loop_records trim_loop_record

trim_loop_records: netlists layout
	@rm -rf $(TRIM_LOOP_RUN); mkdir -p $(TRIM_LOOP_RUN) doc
	git describe --always --dirty > $(TRIM_LOOP_RUN)/commit
	echo $(RECORD_JOBS) > $(TRIM_LOOP_RUN)/jobs
	date +%s > $(TRIM_LOOP_RUN)/started
	signoff sim records/trim_loop.toml trim_loop -j $(RECORD_JOBS) --out $(TRIM_LOOP_RUN)/runs \
	  > $(TRIM_LOOP_RUN)/runs.log 2>&1 || true
	date +%s > $(TRIM_LOOP_RUN)/ended
	$(MAKE) trim_loop_record TRIM_LOOP_COMMAND="make trim_loop_records RECORD_JOBS=$(RECORD_JOBS)"

# The record alone, from the run folders of the last make trim_loop_records
trim_loop_record:
	$(PYTHON) -m rutmix.records trim-loop records/trim_loop.toml records/crossings.toml $(TRIM_LOOP_RUN)/runs \
	  doc/trim_loop.md --run-commit "$$(cat $(TRIM_LOOP_RUN)/commit)" --jobs "$$(cat $(TRIM_LOOP_RUN)/jobs)" \
	  --minutes "$$(( ($$(cat $(TRIM_LOOP_RUN)/ended) - $$(cat $(TRIM_LOOP_RUN)/started) + 30) / 60 ))" \
	  --command "$(TRIM_LOOP_COMMAND)" $(if $(TRIM_LOOP_NOTE),--note "$(TRIM_LOOP_NOTE)")

# Records outside CI from the Verilog-A model: gain over the codes and the band, and
# compression, at the locked corners, with parameters from block runs at each code.
MODEL_RUN := build/records/model
MODEL_CORNERS := tt,ss_cold,ff_hot

model_records: netlists layout model
	@rm -rf $(MODEL_RUN); mkdir -p $(MODEL_RUN) doc records/model
	signoff sim records/model.toml model_codes_even model_codes_odd model_band --corner $(MODEL_CORNERS) \
	  --samples 0 -j $(RECORD_JOBS) --out $(MODEL_RUN) > $(MODEL_RUN).log 2>&1 || true
	$(PYTHON) -m rutmix.model_records $(MODEL_RUN) doc/model_records.md records/model --command "make model_records"

clean:
	rm -rf build

# Committed test cases of the trim search's bench: the trim sweep alone at the locked
# corners and the crossings, two at a time, each with its temperature.
TRIM_CASES_RUN := build/records/trim_cases
TRIM_CASES_JOBS := 2

.PHONY: trim_cases

trim_cases: netlists layout
	@rm -rf $(TRIM_CASES_RUN) $(TRIM_CASES_RUN).log; mkdir -p build/records
	signoff sim records/trim_cases.toml trim_sweep --corner $(LOCKED),$(CROSSING_CORNERS) --samples 0 \
	  -j $(TRIM_CASES_JOBS) --out $(TRIM_CASES_RUN) > $(TRIM_CASES_RUN).log 2>&1 \
	  || { tail -20 $(TRIM_CASES_RUN).log; exit 1; }
	$(PYTHON) -m rutmix.trim_vectors collect $(TRIM_CASES_RUN)/spec/trim_sweep tests/cases/trim \
	  --corners $(LOCKED),$(CROSSING_CORNERS) --command "make trim_cases" \
	  --views "$$(sed -n 's/^Not a sign-off\. Schematic of \([^;]*\);.*/schematic of \1/p' $(TRIM_CASES_RUN).log)"

# Stock OpenROAD flow of the trim search into build/flow (CI runs it in the trim_flow bench)
.PHONY: flow

flow:
	flow/trim_search.sh build/flow

# Record outside CI: readings that a one-bit comparator could take in place of the
# routine's law, tried on the committed trim cases
.PHONY: trim_proxies

trim_proxies:
	$(PYTHON) -m rutmix.proxy tests/cases/trim doc/trim_proxies.md --command "make trim_proxies"

# The datasheet's results table and plots, from the last whole signoff run of each
# configuration (make signoff) and the committed model records
.PHONY: datasheet

datasheet:
	$(PYTHON) -m rutmix.datasheet --run build/signoff/rutmix --lna-run build/signoff/lna --core-run build/signoff/mixer_core \
	  --datasheet doc/datasheet.md --plots doc/plots
