# GLOBAL CONNECTIONS
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# STANDARD CELL GRID
# The rails are the cells' own 0.34 um met1, which the followpins stripe overlays.
# Straps on met4, as the tile has them, carry the block's supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.34} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {13.800} -offset {3.450}
add_pdn_connect -grid {grid} -layers {met1 met4}
