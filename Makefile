# dapple-therm: build, run and test.
#   make            netlists of the xschem cells and the sequencer's Icarus object, into build/
#   make run        the whole macro at typical: the transfer table, wake-up and current
#   make test       what CI runs: build, signoff on each configuration, the project's own tests
#   make sim BENCH=transfer CORNER=tt     one bench at one corner, through signoff
#   make seq        the sequencer's bench alone, in Icarus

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

.PHONY: all netlists rtl run test sim seq pytest signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, which an empty HOME lacks; undo_type memory lets several
# run at once.
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' -o $(abspath $(dir $@)) -N $(notdir $@) $< > $(BUILD)/cells/$*.log 2>&1 \
	    || { cat $(BUILD)/cells/$*.log; exit 1; }
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

# The sequencer as an Icarus object for ngspice's d_cosim (the whole-macro benches).
rtl: $(BUILD)/sim/dapple_seq.vvp

$(BUILD)/sim/dapple_seq.vvp: rtl/dapple_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# signoff prints the figures; the transfer table is the transfer bench's own print-out.
run: all
	signoff sim $(CONFIG) transfer macro --corner tt --samples 0 -j $(JOBS) --out $(BUILD)/run
	@echo "== transfer at tt, schematic: VOUT held in phase A, in phase B, and their mean (the chopped output)"
	@grep '^#' $(BUILD)/run/spec/transfer/tt/post.log

sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

seq:
	tb/run_seq.sh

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
