# Taulis logic block power grid

# Connect every cell's supply pins
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Rails on met1 and stripes on met4, which are the block's supply pins. Nothing
# goes on met5, because the macro leaves that layer to the integrator's grid.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins

# Run the stripes to the south and north edges, where the top level joins them
add_pdn_stripe -grid {grid} -layer {met4} -width {1.6} -pitch {27.14} -offset {5.0} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {met1 met4}
