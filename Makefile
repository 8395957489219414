# ==============================================================================
# Makefile: build, run and test dapple-therm
# ==============================================================================

SHELL      := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit)
endif
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD      := build
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG     := signoff/dapple_therm.toml
BENCH      ?= transfer
CORNER     ?= tt
JOBS       ?= $(shell nproc)
PYTHON     ?= python3

.PHONY: all netlists rtl layout layout-png run test sim seq flow pytest signoff crossings ready-bound review-runs duty-record model-records plots clean

all: netlists rtl layout

# ==============================================================================
# Cell netlists
# ==============================================================================
netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, which an empty HOME lacks. undo_type memory lets several
# instances run at once.
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(abspath $(dir $@)) -N $(notdir $@) $< > $(BUILD)/cells/$*.log 2>&1 \
	    || { cat $(BUILD)/cells/$*.log; exit 1; }
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

# ==============================================================================
# Sequencer object for d_cosim
# ==============================================================================
rtl: $(BUILD)/sim/dapple_seq.vvp

$(BUILD)/sim/dapple_seq.vvp: rtl/dapple_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# ==============================================================================
# chopamp layout
# ==============================================================================
# Magic draws it, KLayout adds the rhigh layers and the project's script checks its rules.
MAGICRC        := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
LAYOUT_GDS     := $(BUILD)/gds/chopamp.gds

layout: $(LAYOUT_GDS) $(BUILD)/gds/chopamp.rules

# Magic exits 0 after an error in its script, so the GDS is removed first and must exist after.
$(LAYOUT_GDS): layout/chopamp.tcl layout/rhigh_layers.py
	@mkdir -p $(dir $@)
	rm -f $(BUILD)/gds/chopamp_magic.gds $@
	GDS_OUT=$(BUILD)/gds/chopamp_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/chopamp.tcl < /dev/null > $(BUILD)/gds/chopamp_magic.log 2>&1
	@test -s $(BUILD)/gds/chopamp_magic.gds || \
	    { tail -20 $(BUILD)/gds/chopamp_magic.log; echo "Magic wrote no GDS"; exit 1; }
	$(KLAYOUT_PYTHON) layout/rhigh_layers.py $(BUILD)/gds/chopamp_magic.gds $@

# LU.b and wide-metal spacing: any violation fails
$(BUILD)/gds/chopamp.rules: $(LAYOUT_GDS) layout/rules.py
	$(KLAYOUT_PYTHON) layout/rules.py $< > $@.log || { cat $@.log; exit 1; }
	mv $@.log $@

layout-png: $(LAYOUT_GDS)
	$(KLAYOUT_PYTHON) layout/plot.py $< doc/chopamp_layout.png

# ==============================================================================
# Documents' pictures
# ==============================================================================
# The datasheet's curves come from the last whole signoff run of the macro.
plots:
	$(PYTHON) doc/plots.py $(BUILD)/signoff/dapple_therm/spec doc

# ==============================================================================
# Runs
# ==============================================================================
# signoff prints the figures, and the transfer table is the transfer bench's own print-out.
run: all
	signoff sim $(CONFIG) transfer macro --corner tt --samples 0 -j $(JOBS) --out $(BUILD)/run
	@echo "== transfer at tt, schematic: VOUT held in phase A, in phase B, and their mean (the chopped output)"
	@grep '^#' $(BUILD)/run/spec/transfer/tt/command.log

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

seq:
	tb/run_seq.sh

flow:
	flow/run.sh

# ==============================================================================
# Records outside CI
# ==============================================================================
# Corners between the locked ones: slow and cold at 3.6 V, fast and hot at 2.7 V, and the passives
# against the transistors.
CROSS_CONFIG  := signoff/crossings/dapple_therm_crossings.toml
CROSS_CORNERS := slow_cold_3v6,fast_hot_2v7,mos_fast_passive_slow,mos_slow_passive_fast
CROSS_BENCHES := transfer bg_loop startup amp_loop offset noise adc_sample

crossings: all
	signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 -j $(JOBS) --out $(BUILD)/crossings

# The worst part at the slowest filter, where READY's place was derived. About 15 minutes a
# sample on one core.
ready-bound: all
	signoff sim $(CONFIG) macro --corner slow --samples 10 --at temp=-20 -j $(JOBS) --out $(BUILD)/ready-bound

# The offset at the CLK duty limits, simulated beside what offset.py derives from the runs at
# 50 % duty and the held phase, on the mismatch samples at tt. Each sample prints both and their
# differences (vos_duty_lo_difference_uv and the like). About 8 minutes a sample on one core.
duty-record: all
	signoff sim $(CONFIG) offset --corner tt --samples 20 --at record=1 -j $(JOBS) --out $(BUILD)/duty-record

# CLK stopped after READY and, at 85 C, an AVDD dip and a sag on the product, and the core held
# off on a copy of the project with the planted start-up fault applied. CLK is held 250 us in
# each phase in the first and last, so that VOUT's drift shows.
REVIEW_CONFIG := signoff/review/dapple_therm_review.toml
REVIEW_COPY   := $(BUILD)/review-core-off

# Every run is made and printed, and the target fails at the end if any gave no figure.
review-runs: all
	@status=0; \
	signoff sim $(REVIEW_CONFIG) clk_stop --corner tt --samples 0 --at hold=250e-6 -j $(JOBS) --out $(BUILD)/review || status=1; \
	signoff sim $(REVIEW_CONFIG) avdd_dip --corner tt --samples 0 --at temp=85 -j $(JOBS) --out $(BUILD)/review-dip || status=1; \
	rm -rf $(REVIEW_COPY) && mkdir -p $(REVIEW_COPY) && \
	git ls-files -z | rsync -a --from0 --files-from=- ./ $(REVIEW_COPY)/ && \
	patch -d $(REVIEW_COPY) -p1 < tests/faults/startup_su_open.patch && \
	$(MAKE) -C $(REVIEW_COPY) all && \
	(cd $(REVIEW_COPY) && signoff sim $(REVIEW_CONFIG) core_off --corner tt --samples 0 --at hold=250e-6 -j 1 --out build/review) || status=1; \
	exit $$status

# The model at the three corners, then its records. Each of the MODEL_SAMPLES mismatch draws of
# the blocks takes about a minute.
MODEL_SAMPLES ?= 40

model-records: all
	signoff sim $(CONFIG) model --corner tt,slow,fast -j $(JOBS) --out $(BUILD)/model-records
	SPICE_USERINIT_DIR=$(abspath $(BUILD)/model-records/spice) $(PYTHON) benches/model_records.py \
	    --samples $(MODEL_SAMPLES) --jobs $(JOBS) $(addprefix $(BUILD)/model-records/spec/model/,tt slow fast)

# ==============================================================================
# Sign-off and tests
# ==============================================================================
signoff: all
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# Each stage's minutes are printed as it ends.
test:
	@t0=$$(date +%s); minutes() { echo "scale=1; ($$(date +%s) - $$1) / 60" | bc; }; \
	$(MAKE) --no-print-directory all    && echo "== build: $$(minutes $$t0) min"   && t1=$$(date +%s) && \
	$(MAKE) --no-print-directory signoff && echo "== signoff: $$(minutes $$t1) min" && t2=$$(date +%s) && \
	$(MAKE) --no-print-directory pytest && echo "== project tests: $$(minutes $$t2) min" && \
	echo "== open items (signoff/pending)" && cat signoff/pending && echo "== make test: $$(minutes $$t0) min"

clean:
	rm -rf $(BUILD)
