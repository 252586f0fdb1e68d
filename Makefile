PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist channel model logic sweeps blocks lane test signoff clean

CORNER ?= tt_25C_1v80
JOBS ?= $(shell nproc)

all: netlist channel model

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

# REAL-NUMBER MODEL AND LOGIC
# Both Verilator binaries and the Icarus reset test are built here, never by a bench.
RTL := rtl/autswing_pkg.sv $(filter-out rtl/autswing_pkg.sv,$(wildcard rtl/*.sv))
MODEL := model/lane_pkg.sv model/lane_model.sv
VERILATOR := verilator --binary -O2 -j 2

model: build/model/Vlane_eye build/model/Vlane_check build/logic/Vtb_autswing build/logic/tb_reset.vvp

build/model/Vlane_eye: model/lane_pkg.sv model/lane_eye.sv
	@mkdir -p build/model
	$(VERILATOR) -Wall -Mdir build/model/obj_eye --top-module lane_eye -o ../Vlane_eye $^

build/model/Vlane_check: $(MODEL) model/lane_check.sv
	@mkdir -p build/model
	$(VERILATOR) --timing -Wall -Mdir build/model/obj_check --top-module lane_check -o ../Vlane_check $^

build/logic/Vtb_autswing: $(RTL) rtl/autswing.vlt $(MODEL) tb/tb_autswing.sv
	@mkdir -p build/logic
	$(VERILATOR) --timing --timescale 1ps/1ps --top-module tb_autswing -Mdir build/logic/obj -o ../Vtb_autswing -Irtl rtl/autswing.vlt $(RTL) $(MODEL) tb/tb_autswing.sv

build/logic/tb_reset.vvp: $(RTL) tb/tb_reset.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ -s tb_reset $(RTL) tb/tb_reset.sv

logic: model
	$(PYTHON) -m autswing.logic

# CROSSED CORNERS (outside CI)
sweeps: all
	$(PYTHON) -m autswing.sweeps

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
