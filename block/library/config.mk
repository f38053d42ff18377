# ==============================================================================
# config.mk : OpenROAD-flow-scripts settings of the library block
# ==============================================================================
# `make block` runs the flow with this file after the core block, into the same
# build/block, where each block has its own folders under its nickname.

export DESIGN_NAME     = library_block
export DESIGN_NICKNAME = library
export PLATFORM        = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(UCSLICE_ROOT)/block/library/library_block.v
export SDC_FILE            = $(UCSLICE_ROOT)/block/library/constraint.sdc

# die and core on the template's grid: x on 0.48, y on 0.42, rows of 5.04
export DIE_AREA  = 0 0 96.00 95.76
export CORE_AREA = 4.80 5.04 91.20 90.72

# The flow must not restructure the netlist, for the reasons given in
# block/core/config.mk: no timing-driven placement and no timing repair.
export GPL_TIMING_DRIVEN       = 0
export SKIP_BUFFER_REMOVAL     = 1
export SKIP_PIN_SWAP           = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# the floorplan's own setup repair swaps cells of equal function
export PRE_FLOORPLAN_TCL  = $(UCSLICE_ROOT)/block/library/keep_netlist.tcl
export POST_FLOORPLAN_TCL = $(UCSLICE_ROOT)/block/library/release_netlist.tcl

# fixed seed for placement and routing
export OR_SEED = 1
