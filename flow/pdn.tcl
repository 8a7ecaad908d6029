# ctrl power grid
# The platform's TopMetal straps need a core wider than this block, so the rails end on a Metal4 and Metal5 ring.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}

# ring and rails
add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {2.0} -spacings {1.0} -core_offsets {1.5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}

cut_rows
