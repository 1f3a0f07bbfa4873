# Tutsig logic flow settings

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_CONFIG_DIR)/../rtl)

# Design and sources
export DESIGN_NAME ?= tutsig_top
export DESIGN_NICKNAME = $(DESIGN_NAME)
export PLATFORM = sky130hd

ifeq ($(DESIGN_NAME),tutsig_ctrl)
export VERILOG_FILES = $(RTL_DIR)/tutsig_ctrl.sv
else
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,tutsig_ctrl.sv tutsig_decim.sv tutsig_trim.sv tutsig_top.sv)
endif
export SDC_FILE ?= $(FLOW_CONFIG_DIR)/$(DESIGN_NAME).sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.45

# Library corners for repair
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# Tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_CONFIG_DIR)/padding.tcl
