export DESIGN_NAME = flashlock_ctrl
export PLATFORM    = sky130hd

FLASHLOCK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLASHLOCK_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES      = $(sort $(wildcard $(FLASHLOCK_FLOW)/../rtl/*.sv))
export SDC_FILE           = $(FLASHLOCK_FLOW)/flashlock_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# At 1.60 V the kit's ss cells are slower cold than hot, so slow repair uses the -40 C library.
# The bench also times the routed design with ss at 100 C. Fast is ff at 1.95 V and -40 C, the
# kit's fastest, which binds hold.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FLASHLOCK_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FLASHLOCK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# conb_1 next to some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL             = $(FLASHLOCK_FLOW)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLASHLOCK_FLOW)/padding.tcl
export PRE_CTS_TCL                      = $(FLASHLOCK_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLASHLOCK_FLOW)/padding.tcl

# REPAIR
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.1

# REPEATABILITY
export OR_SEED   = 1
export NUM_CORES = 1
