# LIBRARY
set platform $::env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $::env(UMTESS_LEF)/umtess_site.lef
foreach cell {umtess__tap_1 umtess__mux2tg_1 umtess__cfglatch_1 umtess__cfgsram_1 umtess__mux4pass_1
              umtess__famirror_1} {
  read_lef $::env(UMTESS_LEF)/$cell.lef
}

read_verilog [file join [file dirname [info script]] pin_access.v]
link_design umtess_pin_access
set block [ord::get_db_block]

# FLOORPLAN
# Four rows of 57 sites, with 18 sites and three rows of room around them, so the
# perimeter holds the 112 ports at the spacing place_pins keeps by default.
initialize_floorplan -site umtess_7t -die_area {0 0 42.78 23.8} -core_area {8.28 7.14 34.5 16.66}
source $platform/make_tracks.tcl

# PLACEMENT
# Rows 0 and 2 are R0 and rows 1 and 3 are MX, so each of the four row cells
# takes the four orientations a placer can give it, and each instance is unique
# for pin access. Each row holds one of every row cell in a different order.
# Taps at the ends and one inside each row leave at most 29 sites between two
# taps, which keeps every diffusion within 7 um of a tap.
set core_x 8.28
set core_y 7.14
foreach {name site row orientation} {
  u_tap_0_0    0  0 R0
  u_mux        1  0 R0
  u_fa         5  0 R0
  u_tap_0_1    24 0 R0
  u_latch      25 0 R0
  u_pass       34 0 R0
  u_tap_0_2    49 0 R0
  u_sram       50 0 R0
  u_tap_0_3    56 0 R0
  u_tap_1_0    0  1 MX
  u_pass_mx    1  1 MX
  u_latch_mx   16 1 MX
  u_tap_1_1    25 1 MX
  u_fa_mx      26 1 MX
  u_mux_mx     45 1 MX
  u_tap_1_2    49 1 MX
  u_sram_mx    50 1 MX
  u_tap_1_3    56 1 MX
  u_tap_2_0    0  2 R0
  u_fa_my      1  2 MY
  u_latch_my   20 2 MY
  u_tap_2_1    29 2 R0
  u_mux_my     30 2 MY
  u_pass_my    34 2 MY
  u_tap_2_2    49 2 R0
  u_sram_my    50 2 MY
  u_tap_2_3    56 2 R0
  u_tap_3_0    0  3 MX
  u_pass_r180  1  3 R180
  u_mux_r180   16 3 R180
  u_tap_3_1    20 3 MX
  u_latch_r180 21 3 R180
  u_fa_r180    30 3 R180
  u_tap_3_2    49 3 MX
  u_sram_r180  50 3 R180
  u_tap_3_3    56 3 MX
} {
  set location [list [expr {$core_x + 0.46 * $site}] [expr {$core_y + 2.38 * $row}]]
  place_inst -name $name -location $location -orientation $orientation -status FIRM
}

# SUPPLIES
# The rails join by abutment and only signal nets are routed, so there is no grid.
add_global_connection -net VPWR -pin_pattern {^VP(WR|B)$} -power
add_global_connection -net VGND -pin_pattern {^V(GND|NB)$} -ground
global_connect
foreach name {VPWR VGND} {
  if {![[$block findNet $name] isSpecial]} {
    error "$name is not a special net, so the router would take it for a signal"
  }
}

# PORTS
place_pins -hor_layers met3 -ver_layers met2
check_placement -verbose

set_routing_layers -signal met1-met3
set_thread_count 2
