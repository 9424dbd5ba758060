read_liberty liberty/central_tt_025C_1v80.lib
read_verilog tests/cases/sta/switch_select.v
link_design switch_select
read_sdc tests/cases/sta/switch_select.sdc
report_checks -through u_mux/S1 -path_delay max -fields {input_pins} -digits 4
