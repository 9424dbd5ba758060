read_liberty $::env(UMTESS_LIBERTY)
read_verilog tests/cases/sta/sram_setup.v
link_design sram_setup
read_sdc tests/cases/sta/sram_setup.sdc
foreach pin {D D_N} {
  report_checks -rise_to u_sram/$pin -path_delay max -digits 4
  report_checks -rise_to u_sram/$pin -path_delay min -digits 4
  report_checks -fall_to u_sram/$pin -path_delay max -digits 4
  report_checks -fall_to u_sram/$pin -path_delay min -digits 4
}
report_checks -fall_from [get_ports d_n] -to [get_ports q] -digits 4
report_checks -rise_from [get_ports d_n] -to [get_ports q_n] -digits 4
set_power_activity -global -activity 0.1
report_power -digits 6
