create_clock -name clk -period 10
set_input_delay 1 -clock clk [all_inputs]
set_output_delay 1 -clock clk [all_outputs]
set_input_transition 0.14 [all_inputs]
set_load 0.008 [all_outputs]
