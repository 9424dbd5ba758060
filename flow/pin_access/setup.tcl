# LIBRARY
set platform $::env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $::env(UMTESS_LEF)/umtess_site.lef
foreach cell {umtess__tap_1 umtess__fill_1 umtess__fill_2 umtess__mux2tg_1 umtess__cfglatch_1} {
  read_lef $::env(UMTESS_LEF)/$cell.lef
}

read_verilog [file join [file dirname [info script]] pin_access.v]
link_design umtess_pin_access
set block [ord::get_db_block]

# FLOORPLAN
# Two rows of 31 sites, with 6 sites and one row of room around them for the ports.
initialize_floorplan -site umtess_7t -die_area {0 0 19.78 9.52} -core_area {2.76 2.38 17.02 7.14}
source $platform/make_tracks.tcl

# PLACEMENT
# Row 0 is R0 and row 1 is MX, so the four muxes and the four latches take the
# four orientations a placer can give them and each is a unique instance of its
# own for pin access. The taps at both ends of a row are within 7 um of every
# diffusion in it.
set core_x 2.76
set core_y 2.38
foreach {name site row orientation} {
  u_tap_0_left  0  0 R0
  u_mux         1  0 R0
  u_mux_my      5  0 MY
  u_fill1_0     9  0 R0
  u_fill2_0     10 0 R0
  u_latch       12 0 R0
  u_latch_my    21 0 MY
  u_tap_0_right 30 0 R0
  u_tap_1_left  0  1 MX
  u_fill2_1     1  1 MX
  u_mux_mx      3  1 MX
  u_mux_r180    7  1 R180
  u_fill1_1     11 1 MX
  u_latch_mx    12 1 MX
  u_latch_r180  21 1 R180
  u_tap_1_right 30 1 MX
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
