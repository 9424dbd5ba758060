read_liberty liberty/central_ss_n40C_1v60.lib
read_verilog tests/cases/sta/ripple.v
link_design ripple
read_sdc tests/cases/sta/ripple.sdc
report_checks -from [get_ports {a[0]}] -rise_through u_bit1/CIN -to [get_ports cout] -path_delay max -fields {input_pins} -digits 4
report_checks -from [get_ports {a[0]}] -fall_through u_bit1/CIN -to [get_ports cout] -path_delay max -fields {input_pins} -digits 4
