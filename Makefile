PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PYTHONDONTWRITEBYTECODE := 1

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
FLOW_RESULTS := build/flow/main/results/sky130hd/klavik_ctrl/main
FLOW_LVS := build/flow/main/lvs

.PHONY: setup test unit layout extracted layout-png osc loop loop-full hold sampler logic crossings plots timing-quick \
	flow flow-lvs clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv --clear $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# the oscillator's layout from its script, always redrawn so that a patched script is never stale
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/layout/osc.tcl < /dev/null > magic.log 2>&1 || { tail -40 magic.log; exit 1; }
	test -s build/layout/osc.gds

# the extracted osc with each transistor's fingers merged, which both configurations simulate
extracted: layout
	signoff extract signoff/osc.toml osc -D extracted=
	$(PYTHON_BASE) scripts/merge_fingers.py build/extracted/osc.spice build/extracted/osc_fingers.spice

layout-png: layout
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/osc.gds doc/layout.png

osc: setup extracted
	signoff sim signoff/osc.toml osc --corner tt

# bench loop at typical: the blocks, the model, the settling run and the transistor run
loop: setup
	signoff sim signoff/klavik.toml loop --corner tt

# the whole loop on transistors from a 60 ps phase error to a settled lock, with the extracted osc, at every corner
# or at those given (make loop-full CORNERS=tt), outside CI
loop-full: setup extracted
	$(PY) benches/loop_full.py $(CORNERS) --oscillator build/extracted/osc_fingers.spice

# the hold run at typical with the extracted osc, the restart state at the presets with the codes held, outside CI
hold: setup extracted
	$(PY) benches/klavik.py hold --corner tt --oscillator build/extracted/osc_fingers.spice

logic: setup
	signoff sim signoff/klavik.toml logic --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: setup
	$(PY) scripts/crossings.py

sampler: setup
	signoff sim signoff/klavik.toml sampler --corner tt

# unit tests, then the whole sign-off of both configurations side by side
test: setup extracted
	$(PY) -m pytest -q
	signoff run signoff/osc.toml > build/osc-signoff.log 2>&1 & drawn=$$!; \
	signoff run signoff/klavik.toml; status=$$?; \
	wait $$drawn; drawn_status=$$?; echo; cat build/osc-signoff.log; \
	test $$status -eq 0 -a $$drawn_status -eq 0

# quick synthesis of the RTL and its setup slack at ss_100C_1v60 and tt_025C_1v80, with no wires
timing-quick:
	rm -rf build/timing-quick && mkdir -p build/timing-quick
	PDK_ROOT=$(PDK_ROOT) TIMING_DIR=build/timing-quick yosys -q -l build/timing-quick/synth.log -c flow/quick/synth.tcl
	PDK_ROOT=$(PDK_ROOT) TIMING_DIR=build/timing-quick sta -no_init -no_splash -exit flow/quick/sta.tcl \
		> build/timing-quick/sta.log 2>&1 || { tail -20 build/timing-quick/sta.log; exit 1; }
	cat build/timing-quick/slack.txt

# the logic through OpenROAD-flow-scripts on sky130hd, in build/flow/main
flow:
	tclsh flow/orfs.tcl main

# LVS of the routed logic: Magic extracts the final GDS and Netgen compares it with the final netlist. 6_final.v
# leaves out the supply pins, so the netlist is written again with them from the final database.
flow-lvs:
	rm -rf $(FLOW_LVS) && mkdir -p $(FLOW_LVS)
	echo "read_db $(FLOW_RESULTS)/6_final.odb; write_verilog -include_pwr_gnd $(FLOW_LVS)/klavik_ctrl.v" \
		| openroad -no_init -no_splash -exit > $(FLOW_LVS)/netlist.log 2>&1 || { tail -20 $(FLOW_LVS)/netlist.log; exit 1; }
	test -s $(FLOW_LVS)/klavik_ctrl.v || { tail -20 $(FLOW_LVS)/netlist.log; exit 1; }
	cd $(FLOW_LVS) && FLOW_GDS=$(CURDIR)/$(FLOW_RESULTS)/6_final.gds $(MAGIC) $(CURDIR)/flow/extract.tcl < /dev/null \
		> magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	cd $(FLOW_LVS) && FLOW_NETLIST=klavik_ctrl.v netgen -batch source $(CURDIR)/flow/lvs.tcl > netgen.log 2>&1 \
		|| { tail -20 netgen.log; exit 1; }
	grep -A2 "^Final result" $(FLOW_LVS)/comparison.out
	grep -q "^Final result: Circuits match uniquely" $(FLOW_LVS)/comparison.out

unit: setup
	$(PY) -m pytest -q

plots: setup
	$(PY) scripts/plots.py
	$(PY) scripts/model_plots.py --blocks build/signoff/klavik/spec/loop/tt/blocks/model --loop build/signoff/klavik/spec/loop/tt

clean:
	rm -rf build
