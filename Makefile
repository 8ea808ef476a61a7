# apposite-peak build and test

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/mi_channel.toml
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory
COSIM := build/rtl/mi_logic_cosim.so
RTL := rtl/mi_logic.sv rtl/mi_logic_cosim.sv
CHANNEL_RUN := build/signoff/mi_channel.sim.channel/spec/channel/tt

.PHONY: all netlist rtl layout build channel signoff crossings plots-layout pytest pending test clean

all: build

build: netlist rtl layout

# Netlist leaf cells
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(dir $@) "$(HOME)/.xschem"
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl '$(XSCHEM_TCL)' -o $(dir $@) $< >build/netlist/$*.log 2>&1 \
	  || { cat build/netlist/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

# Draw the detector cells
# Each script under layout/ draws one cell with Magic's device generators and writes build/layout/CELL.gds.
# Magic exits 0 after a Tcl error, so the old GDS is removed first and a missing one fails.
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(LAYOUT_CELLS:%=build/layout/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout && rm -f $@
	@echo "layout $*"
	@$(MAGIC) $< >build/layout/$*.log 2>&1 </dev/null || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $*"; tail -20 build/layout/$*.log; exit 1; }

# Plot the drawn cells for the datasheet
plots-layout: layout
	@for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/render.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

# Compile the logic for d_cosim
rtl: $(COSIM)

# vlnggen names its library after a .v source, so a SystemVerilog build comes out as .so and is renamed.
$(COSIM): $(RTL)
	@mkdir -p build/rtl
	@echo "verilate mi_logic for d_cosim"
	@cd build/rtl && rm -rf .so _obj_dir && \
	  ngspice vlnggen -- --top-module mi_logic_cosim $(addprefix ../../,$(RTL)) >vlnggen.log 2>&1 && \
	  test -s .so && mv .so $(notdir $@) || { cat vlnggen.log; exit 1; }

# Run the channel bench at tt and plot its sweep
channel: build
	signoff sim $(CONFIG) channel --corner tt
	$(PYTHON) -m apposite_peak.plots $(CHANNEL_RUN)/sweep.csv doc/sweep_tt.png \
	  "Tap sweep and calibration, channel bench at tt"

# Sign off every configuration side by side
# Each run writes its own log, printed whole once all have ended, so a short configuration does
# not queue behind the channel bench.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@mkdir -p build/logs && rm -f build/logs/*.status
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/logs/$$name.log"; \
	  ( signoff run $$config >build/logs/$$name.log 2>&1; echo $$? >build/logs/$$name.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config"; cat build/logs/$$name.log; \
	  status=$$(cat build/logs/$$name.status 2>/dev/null || echo missing); \
	  [ "$$status" = 0 ] || { echo "signoff run $$config ended with status $$status"; failed=1; }; \
	done; exit $$failed

pytest: build
	$(PYTHON) -m pytest -v

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: build signoff pytest pending

clean:
	rm -rf build

# Run the blocks' shortest benches at the corner crossings, outside CI
crossings: build
	signoff run crossings/crossings.toml
