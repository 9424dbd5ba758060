read_liberty liberty/central_tt_025C_1v80.lib
read_verilog tests/cases/sta/latch_setup.v
link_design latch_setup
read_sdc tests/cases/sta/latch_setup.sdc
report_checks -rise_to u_latch/D -path_delay max -digits 4
report_checks -rise_to u_latch/D -path_delay min -digits 4
report_checks -fall_to u_latch/D -path_delay max -digits 4
report_checks -fall_to u_latch/D -path_delay min -digits 4
