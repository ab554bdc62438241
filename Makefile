# agrim-stretch build, benches and tests

SHELL := /bin/bash

CORNER ?= tt
SEED ?= 0
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pll.toml

BUILD := build
NETLIST_DIR := $(BUILD)/netlist
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix $(NETLIST_DIR)/,$(addsuffix .spice,$(CELLS)))

export TMPDIR ?= /tmp

MODEL_CORNERS ?= tt,ss,ff

.PHONY: all netlists loop loop-behavioural model droop tdc-psr stop-window tdc-sweep dcc-curve dco spine spine-seeds duty-spread div logic unit-test test clean

all: netlists

# Netlist every leaf schematic
netlists: $(NETLISTS)

$(NETLIST_DIR)/%.spice: cells/%.sch cells/%.sym xschemrc $(wildcard cells/devices/*.sym) $(wildcard cells/kit/*.sym)
	@mkdir -p $(NETLIST_DIR) "$${HOME:-/tmp}/.xschem"
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o $(NETLIST_DIR) $< >$(NETLIST_DIR)/$*.log 2>&1
	@grep -qi "^\.subckt $* " $@ || { echo "xschem wrote no subcircuit $* (see $(NETLIST_DIR)/$*.log)"; exit 1; }

# Run one bench through signoff sim, show its progress lines as they come, then the rows that signoff judged
# $(1) bench, $(2) corners with commas between them
define simulate
	@out=$(BUILD)/signoff/sim-$(1); rm -rf $$out; mkdir -p $(BUILD)/signoff; \
	$(SIGNOFF) sim $(CONFIG) $(1) --corner $(2) --out $$out >$$out.rows 2>&1 & pid=$$!; \
	tail -F -n +1 --pid=$$pid $(foreach corner,$(subst $(comma), ,$(2)),$$out/spec/$(1)/$(corner)/command.log) 2>/dev/null; \
	wait $$pid; status=$$?; cat $$out.rows; exit $$status
endef
comma := ,

# Closed transistor loop at one corner with the frequency step runs that CI leaves out; SEED > 0 adds threshold
# mismatch, STEPS lists the steps in percent, and FORM=whole or FORM=two-run overrides the corner's form
STEPS ?= 0.5 1
FORM ?=
loop: export LOOP_SEED = $(SEED)
loop: export LOOP_STEPS = $(STEPS)
loop: export LOOP_FORM = $(FORM)
loop: netlists
	$(call simulate,loop,$(CORNER))

# Block runs for the phase-domain model, the fit and its rows at every corner
model: netlists
	$(call simulate,model,$(MODEL_CORNERS))

# Closed loop on behavioural oscillator, dividers and TDC, with the real logic
loop-behavioural: netlists
	LOOP_BLOCKS=behavioural $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

droop: netlists
	$(SIGNOFF) sim $(CONFIG) droop --corner $(CORNER)

# The rejection bench's 100-cycle form at 1 ps steps, too long for CI
tdc-psr: netlists
	$(SIGNOFF) sim benches/long_sweeps.toml tdc_psr --corner $(CORNER)

# The TDC's Stop window from a Stop swept across the Start, against the window from the delays
stop-window: netlists
	$(SIGNOFF) sim benches/long_sweeps.toml stop_window --corner $(CORNER)

# Duty spread at clk_tile with mismatch on one block at a time, 20 seeds at 4.0 GHz, too long for CI
duty-spread: netlists
	$(SIGNOFF) sim benches/long_sweeps.toml duty_spread --corner $(CORNER)

# Duty against the adjuster's code at 4.0 and 2.0 GHz, every code unless DCC_CODES lists some
dcc-curve: netlists
	$(SIGNOFF) sim benches/long_sweeps.toml dcc_curve --corner $(CORNER)

tdc-sweep: netlists
	$(SIGNOFF) sim $(CONFIG) tdc_sweep --corner $(CORNER)

dco: netlists
	$(SIGNOFF) sim $(CONFIG) dco --corner $(CORNER)

spine: netlists
	$(SIGNOFF) sim $(CONFIG) spine --corner $(CORNER)

# Spine bench on 20 mismatch seeds instead of the sign-off's 10, for the recorded run outside CI
spine-seeds: export SPINE_SEEDS = 20
spine-seeds: netlists
	$(call simulate,spine,$(CORNER))

div: netlists
	$(SIGNOFF) sim $(CONFIG) div --corner $(CORNER)

# Logic bench: pll_ctrl in Verilator around the model, then the Icarus reset test
# LOGIC_ARGS passes options such as --workers 2 or --case NAME
LOGIC_ARGS ?=
logic:
	$(PYTHON) -m benches.logic.run $(LOGIC_ARGS)

# Project tests: measurement code, logic, model
unit-test: netlists
	$(PYTHON) -m pytest -q tests

# Everything from source, the project's tests, then the whole sign-off
# The sign-off's failed items and verdict are printed again last, so the end of a long log names them.
test: unit-test
	@mkdir -p $(BUILD); status=0; \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.log; status=$${PIPESTATUS[0]}; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== sign-off items that failed, and the verdict"; \
	grep -E '^ +(error|fail) |^SIGNOFF ' $(BUILD)/signoff.log || echo "the sign-off printed no verdict"; \
	exit $$status

clean:
	rm -rf $(BUILD)
