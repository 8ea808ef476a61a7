# apposite-peak build and test

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/mi_channel.toml
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory
COSIM := build/rtl/mi_logic_cosim.so
RTL := rtl/mi_logic.sv rtl/mi_logic_cosim.sv
CHANNEL_SIM := build/signoff/mi_channel.sim.channel/spec
RUN := build/signoff/mi_channel/spec
PY_PACKAGES := "numpy>=2.0" "matplotlib>=3.8" "pytest>=8"

.PHONY: all base deps netlist rtl layout flow build channel signoff crossings linearity plots plots-layout pytest pending test clean

all: build

build: base flow

# Everything but the logic's flow, which only the channel's configuration reads
base: deps netlist rtl layout

# Install the Python packages that the benches, plots and tests import, where they are missing
deps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || { \
	  echo "deps: installing NumPy, Matplotlib and pytest with pip"; \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PY_PACKAGES); }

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

# Run the logic through the stock OpenROAD flow
# The flow starts afresh whenever the RTL, the configuration or the constraints change. The final
# database is removed after a failure, so that the next make runs the flow again.
FLOW_HOME ?= /opt/orfs/flow
FLOW_ODB := build/flow/results/sky130hd/mi_logic/base/6_final.odb

flow: $(FLOW_ODB)

$(FLOW_ODB): rtl/mi_logic.sv flow/config.mk flow/mi_logic.sdc flow/run.sh
	@test -f "$(FLOW_HOME)/Makefile" || { echo "flow: OpenROAD-flow-scripts not found in FLOW_HOME = $(FLOW_HOME)"; exit 1; }
	@FLOW_HOME="$(FLOW_HOME)" flow/run.sh || { rm -f $@; exit 1; }

# Run the channel bench at tt and plot its sweep and its search
channel: build
	signoff sim $(CONFIG) channel --corner tt
	@mkdir -p build/plots
	$(PYTHON) -m apposite_peak.plots sweep $(CHANNEL_SIM) build/plots/sweep_tt.png
	$(PYTHON) -m apposite_peak.plots calibration $(CHANNEL_SIM)/channel/tt build/plots/calibration_tt.png

# Draw the datasheet's curves from the last make test
plots: deps
	$(PYTHON) -m apposite_peak.plots sweep $(RUN) doc/sweep.png
	$(PYTHON) -m apposite_peak.plots calibration $(RUN)/channel/tt doc/calibration_tt.png
	$(PYTHON) -m apposite_peak.plots offset $(RUN) doc/offset.png
	$(PYTHON) -m apposite_peak.plots noise $(RUN) doc/noise.png
	$(PYTHON) -m apposite_peak.plots step $(RUN) doc/step.png
	$(PYTHON) -m apposite_peak.plots loop_taps $(RUN) doc/loop_taps.png

# Sign off every configuration side by side
# Each run writes its own log, printed whole once all have ended, so a short configuration does
# not queue behind the channel bench. The channel's configuration first builds the logic's flow,
# which it reads, while the drawn cells' configurations run beside the flow.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: base
	@mkdir -p build/logs && rm -f build/logs/*.status
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  prepare=true; [ "$$name" = mi_channel ] && prepare="$(MAKE) --no-print-directory flow"; \
	  echo "signoff run $$config, log in build/logs/$$name.log"; \
	  ( { $$prepare && signoff run $$config; } >build/logs/$$name.log 2>&1; echo $$? >build/logs/$$name.status ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config"; cat build/logs/$$name.log; \
	  status=$$(cat build/logs/$$name.status 2>/dev/null || echo missing); \
	  [ "$$status" = 0 ] || { echo "signoff run $$config ended with status $$status"; failed=1; }; \
	done; exit $$failed

pytest: base
	$(PYTHON) -m pytest -v

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Run pytest beside the sign-off runs, since it needs none of their results
test: base
	@$(MAKE) --no-print-directory -j2 signoff pytest
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build

# Run the blocks' shortest benches at the corner crossings, outside CI
crossings: build
	signoff run crossings/crossings.toml

# Run the sensing loop's field staircase at tt, outside CI
linearity: build
	signoff sim linearity/linearity.toml linearity --corner tt
