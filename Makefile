PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist gds layout channel model logic flow sweeps blocks margins cmloop lane test signoff clean

CORNER ?= tt_25C_1v80
JOBS ?= $(shell nproc)

all: netlist gds channel model

# XSCHEM NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@test -s $@

clean:
	rm -rf build

# DRAWN FRONT END
# Each script draws its cell in build/layout/CELL/, where Magic also writes the GDS that signoff reads.
LAYOUT := rx_term rx_preamp rx_slicer
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
GDS := $(foreach cell,$(LAYOUT),build/layout/$(cell)/$(cell).gds)

define DRAW
build/layout/$(1)/$(1).gds: layout/$(1).tcl
	@rm -rf build/layout/$(1) && mkdir -p build/layout/$(1)
	cd build/layout/$(1) && $(MAGIC) ../../../layout/$(1).tcl > draw.log 2>&1 || { tail -20 draw.log; exit 1; }
	@test -s $$@
endef
$(foreach cell,$(LAYOUT),$(eval $(call DRAW,$(cell))))

gds: $(GDS)

layout: gds netlist
	@for cell in $(LAYOUT); do \
	  printf 'set cell %s\nsource ../../../layout/drc.tcl\n' $$cell | (cd build/layout/$$cell && $(MAGIC) > drc.log 2>&1) \
	    || { tail -20 build/layout/$$cell/drc.log; exit 1; }; \
	  grep -H "drc_errors" build/layout/$$cell/drc.log; \
	done
	signoff extract signoff/rx_frontend.toml
	@for cell in $(LAYOUT); do \
	  klayout -b -r autswing/layout_png.py -rd gds=build/layout/$$cell/$$cell.gds -rd png=doc/layout_$$cell.png -rd lyp=$(LYP) || exit 1; \
	done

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

# STOCK OPENROAD FLOW
# The logic is routed in build/flow and timed at the slow and fast corners there.
flow:
	$(PYTHON) -m autswing.flow

# CROSSED CORNERS (outside CI)
sweeps: all
	$(PYTHON) -m autswing.sweeps

# BENCHES AT ONE CORNER
blocks: all
	signoff sim signoff/autswing.toml blocks --corner $(CORNER)

margins: all
	signoff sim signoff/autswing.toml margins --corner $(CORNER)

cmloop: all
	signoff sim signoff/autswing.toml cmloop --corner $(CORNER)

lane: all
	signoff sim signoff/autswing.toml lane --corner $(CORNER)

# TESTS AND SIGN-OFF
# The drawn front end's short run goes beside the lane's, and its report follows. signoff runs
# up to JOBS benches at once, and each bench runs DECK_JOBS decks side by side: at four decks a
# bench the machine held about four runs a core, and each deck printed up to half again the CPU
# time that it printed with fewer runs beside it.
DECK_JOBS ?= 2
test: all
	$(PYTHON) -m pytest -q tests
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	@signoff run -j 2 signoff/rx_frontend.toml > build/rx_frontend.log 2>&1 & front=$$!; \
	  echo "AUTSWING_JOBS=$(DECK_JOBS) signoff run -j $(JOBS) signoff/autswing.toml"; \
	  AUTSWING_JOBS=$(DECK_JOBS) signoff run -j $(JOBS) signoff/autswing.toml; lane=$$?; \
	  wait $$front; analog=$$?; \
	  echo "signoff run -j 2 signoff/rx_frontend.toml"; cat build/rx_frontend.log; \
	  test $$lane -eq 0 && test $$analog -eq 0

signoff: all
	signoff run -j $(JOBS) signoff/rx_frontend.toml
	signoff run -j $(JOBS) signoff/autswing.toml
