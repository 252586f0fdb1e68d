PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist channel blocks lane test signoff clean

CORNER ?= tt_25C_1v80
JOBS ?= $(shell nproc)

all: netlist channel

# XSCHEM NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@

clean:
	rm -rf build

# CHANNEL MODEL
channel: build/channel/channel.spice

build/channel/channel.spice: autswing/channel.py
	@mkdir -p build/channel
	$(PYTHON) -m autswing.channel --spice $@

# BENCHES AT ONE CORNER
blocks: all
	signoff sim signoff/autswing.toml blocks --corner $(CORNER)

lane: all
	signoff sim signoff/autswing.toml lane --corner $(CORNER)

# TESTS AND SIGN-OFF
test: all
	$(PYTHON) -m pytest -q tests
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	signoff run -j $(JOBS) signoff/autswing.toml

signoff: all
	signoff run -j $(JOBS) signoff/autswing.toml
