# ==============================================================================
# keep_netlist.tcl : hold the netlist's instances through the floorplan
# ==============================================================================
# The floorplan step runs a setup repair, which no SKIP setting turns off.
# ucEMC8_SA and ucEMC8_CC have the same function and no footprint, so the repair
# sizes a ucEMC8_SA up to a ucEMC8_CC on the virtual clock's paths. Every
# instance is held until release_netlist.tcl, before port buffering.
set_dont_touch [get_cells *]
