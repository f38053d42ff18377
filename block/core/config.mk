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
export DIE_AREA  = 0 0 44.16 55.44
export CORE_AREA = 4.80 5.04 39.36 50.40

# The flow must not restructure the netlist. Timing-driven placement and the
# timing repair would remove its buffers (the rail drivers go first, because
# the virtual clock shows negative slack), clone gates and add new buffers.
export GPL_TIMING_DRIVEN       = 0
export SKIP_BUFFER_REMOVAL     = 1
export SKIP_PIN_SWAP           = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# fixed seed for placement and routing
export OR_SEED = 1
