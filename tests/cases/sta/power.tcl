read_liberty $::env(UMTESS_LIBERTY)
read_verilog tests/cases/sta/power.v
link_design power
create_clock -name clk -period 10
set_input_delay 1 -clock clk [all_inputs]
set_input_transition 0.14 [all_inputs]
set_load 0.008 [all_outputs]
set_power_activity -global -activity 0.1
report_power -digits 6
