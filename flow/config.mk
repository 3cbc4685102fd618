KLAVIK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KLAVIK_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__

export DESIGN_NAME = klavik_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(KLAVIK_FLOW)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KLAVIK_FLOW)/klavik.sdc
export KLAVIK_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KLAVIK_LIBERTY)ss_100C_1v60.lib
export FAST_LIB_FILES = $(KLAVIK_LIBERTY)ff_n40C_1v95.lib

# The platform sets its typical Liberty unconditionally, hence the override. Synthesis then maps against the slow
# corner at the full period, as the quick synthesis does.
override export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Resource sharing merges the two decision candidates of the loop filter into one set of shifts and adders behind
# an early select, which put early ahead of the adjustment adders (-2.4 ns at ss_100C_1v60 before placement).
export SYNTH_ARGS = -noshare
# The prefix adders are built by hand, and extract_fa would map their bit cells onto the slow ha and fa cells.
export ADDER_MAP_FILE :=

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.56

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The host bus's delays count from the mean clock arrival at the registers, which exists only once the tree is
# built, so the repair after the tree runs in post_cts.tcl with the constraints read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KLAVIK_FLOW)/post_cts.tcl

export NUM_CORES = 1
