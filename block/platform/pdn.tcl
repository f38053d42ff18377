# Power grid of a small core: Metal1 follow-pins on the cells' 0.48 rails and
# Metal4 straps every 9.60, which carry the block's VDD and VSS pins. No ring:
# the kit's TopMetal ring wants a core of 100 um or more.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.20} -spacing {1.20} \
  -pitch {9.60} -offset {2.40}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
