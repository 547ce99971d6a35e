# PRODAZ build
PYTHON ?= python3
XSCHEM ?= xschem
BUILD := build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl test clean signoff channel plots

all: netlists rtl

# xschem leaf netlists, each a .subckt of its own
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(BUILD)/xschem -N $*.spice $< >$(BUILD)/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat $(BUILD)/xschem/$*.log; exit 1; }

netlists: $(NETLISTS)

include rtl/rtl.mk

test: all sequencer-tb sequencer-gates-tb
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/droop.toml

clean:
	rm -rf $(BUILD)

# Whole channel at typical, with its decisions and FLAG listed
channel: all
	signoff sim signoff/droop.toml channel --corner tt
	$(PYTHON) -m prodaz.listing $(BUILD)/signoff/droop.sim.channel/spec/channel/tt/record.txt

# Datasheet plots from the last sign-off run
plots:
	$(PYTHON) -m prodaz.plots $(BUILD)/signoff/droop doc
