# ==============================================================================
# config.mk : platform settings of ucslice's run-time copy of ihp-sg13g2
# ==============================================================================
# `make platform` copies this file, the three scripts beside it and the kit
# platform's technology files (technology LEF, KLayout technology and layer
# properties, stream map, RC settings, RCX rules) into build/platform, with the
# library's LEF, GDS and committed Liberty in place of the kit's cells.
# doc/core_block.rst lists what differs from the kit's platform and why.

export PROCESS = ihp-sg13g2

# ------------------------------------------------------------------------------
# technology and cells
# ------------------------------------------------------------------------------

export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF   = $(PLATFORM_DIR)/lef/ucslice.lef

# the committed Liberty: tt for the flow's timing, ss as the slow corner
export TYP_LIB_FILES  = $(PLATFORM_DIR)/lib/ucslice_tt.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/ucslice_ss.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export GDS_FILES      = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

export DONT_USE_CELLS =

# sizing keeps each cell's footprint, as in the kit's platform
export MATCH_CELL_FOOTPRINT = 1

# every gap of a row is filled with the one-site filler (design review DR-1)
export FILL_CELLS = ucFILL

# ------------------------------------------------------------------------------
# cells the flow inserts
# ------------------------------------------------------------------------------

export TIEHI_CELL_AND_PORT    = ucTIEHI Y
export TIELO_CELL_AND_PORT    = ucTIELO Y
export MIN_BUF_CELL_AND_PORTS = ucBUF_X2 A X
export ABC_DRIVER_CELL        = ucBUF_X2
export ABC_LOAD_IN_FF         = 4.0

# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------

export PLACE_SITE   = ucSlice
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export MAKE_TRACKS  = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL     ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# ------------------------------------------------------------------------------
# place and route
# ------------------------------------------------------------------------------

export PLACE_DENSITY     ?= 0.65
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL     ?= $(PLATFORM_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# views and reports
# ------------------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES         = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= Metal1
