# Sequencer through the stock flow

export DESIGN_NAME = gersa_seq
export DESIGN_NICKNAME = gersa_seq
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/gersa_seq.sv
export SDC_FILE = $(PROJECT_DIR)/flow/gersa_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Share the machine with the benches
export NUM_CORES = 2

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.45

# Timing corners
KIT_LIB_DIR := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
