# ==============================================================================
# config.mk : OpenROAD-flow-scripts settings of the core block
# ==============================================================================
# `make block` runs the flow with this file and the platform copy in
# build/platform; everything it writes stays in build/block.

export DESIGN_NAME     = core_stage
export DESIGN_NICKNAME = core
export PLATFORM        = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(UCSLICE_ROOT)/block/core/core_stage.v
export SDC_FILE            = $(UCSLICE_ROOT)/block/core/constraint.sdc

# die and core on the template's grid: x on 0.48, y on 0.42, rows of 5.04
export DIE_AREA  = 0 0 34.56 45.36
export CORE_AREA = 4.80 5.04 29.76 40.32

# timing-driven placement would first remove every buffer of the netlist
export GPL_TIMING_DRIVEN  = 0

# fixed seed for placement and routing
export OR_SEED = 1
