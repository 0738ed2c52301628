# ORFS design configuration of the trim decoder (sky130hd)
FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
EISTRIM_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_dec
export DESIGN_NICKNAME = trim_dec
export PLATFORM = sky130hd

export VERILOG_FILES = $(EISTRIM_ROOT)/rtl/trim_dec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# timing corners: the part's slow corner is ss at -40 C and 1.7 V, the nearest kit view below that
# supply is 1.60 V; the fast view is the kit's fastest
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 44 cells need about 240 um2; the core is set by the stock power grid instead, whose met4 and
# met5 straps (27 um pitch, 13.6 um offset) need more than 27 um of core width
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.4

