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

.PHONY: all netlist rtl build channel signoff pytest pending test clean

all: build

build: netlist rtl

# Netlist leaf cells
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(dir $@) "$(HOME)/.xschem"
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile xschem/xschemrc --tcl '$(XSCHEM_TCL)' -o $(dir $@) $< >build/netlist/$*.log 2>&1 \
	  || { cat build/netlist/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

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

# Sign off every configuration
signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pytest: build
	$(PYTHON) -m pytest -v

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: build signoff pytest pending

clean:
	rm -rf build
