AEGNA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = aegna_seq
export DESIGN_NICKNAME = aegna_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(AEGNA_ROOT)/rtl/aegna_seq.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = N_R 16 N_S 10
export SDC_FILE = $(AEGNA_ROOT)/flow/aegna_seq.sdc

# Two corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# About 430 um2 of cells: a 50 um core holds one met4 and one met5 strap of the
# platform's grid (27 um pitch), which a smaller core can miss.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# Timing repair after the tree
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export AEGNA_SDC = $(AEGNA_ROOT)/flow/aegna_seq.sdc
export POST_CTS_TCL = $(AEGNA_ROOT)/flow/post_cts.tcl

export OR_SEED = 1
