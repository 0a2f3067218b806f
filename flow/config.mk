FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = alcora_band_select
export PLATFORM = sky130hd

export VERILOG_FILES ?= $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the adder map's half-adder chains missed setup by 0.4 ns at slow on the fb_clk counters, so
# every adder is left to ABC
export ADDER_MAP_FILE :=

# repair at both corners of the sign-off pair, not at the platform's typical view alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# timing repair after the tree runs in the hook, on constraints read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BAND_SELECT_SDC = $(SDC_FILE)

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# every cell, conb_1 among them, is padded by one site on each side at every legalisation,
# because conb_1 beside some cells breaks npc.2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
