# ==============================================================================
# release_netlist.tcl : let the port buffers onto the netlist's nets
# ==============================================================================
# buffer_ports refuses a port whose driver or load is held, so the hold of
# keep_netlist.tcl ends with the floorplan.
unset_dont_touch [get_cells *]
