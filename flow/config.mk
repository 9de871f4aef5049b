# ORFS configuration of the calibration logic (sibtick_cal) on sky130hd, run by flow/flow.tcl:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
# Paths count from the project root, found from this file's own place.
SIBTICK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = sibtick_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SIBTICK_ROOT)/rtl/sibtick_cal.sv
export SDC_FILE      = $(SIBTICK_ROOT)/flow/constraint.sdc

# The stock flow repairs one corner unless given both: slow (ss, 100 C, 1.60 V) and fast (ff,
# -40 C, 1.95 V), the kit's views nearest the 1.62-1.98 V supply; synthesis maps with the typical
# view (the platform's LIB_FILES).
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SYNTH_ARGS = -noabc

# About 620 cells, 5,300 um2 after synthesis: a fixed small die, the core 44% used.
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 10 10 120 120
# Cells spread to 45% density: detailed routing took 85 s on 2 cores (at 55%, 247 s, two minutes
# of them on one tile).
export PLACE_DENSITY = 0.45

# Hold is repaired with a margin so that each corner timed alone keeps it.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The flow's equivalence check stays off.
export EQUIVALENCE_CHECK = 0
