# ------------------------------------------------------------------------------------------------
# pdn.tcl: power grid of the ebret template
# ------------------------------------------------------------------------------------------------
# Metal1 followpins at the template's rail width, a ring and straps on Metal4 and Metal5. The
# rail vias are the flow's own. Cells keep Metal2 out of their reach (tech/template.toml,
# m2_rail_reach).

# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# grid
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4 Metal5}

# ring, rails and straps
add_pdn_ring   -grid {grid} -layers {Metal4 Metal5} -widths {1.80} -spacings {1.00} -core_offsets {1.00}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.67} -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.80} -pitch {24.00} -offset {6.00} -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.80} -pitch {25.20} -offset {6.30} -extend_to_core_ring

# connections
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
