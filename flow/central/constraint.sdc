# The user paths run from the LUT, track and carry inputs to the sums and the carry
# out. The configuration is written before use and is static while the block runs,
# so its inputs carry no path; the latch's own constraints are in its Liberty.
create_clock -name virtual -period 20
set user_inputs [get_ports {i0[*] i0_n[*] i1[*] i1_n[*] track[*] cin}]
set_input_delay 0 -clock virtual $user_inputs
set_input_transition 0.1 [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_load 0.005 [all_outputs]
set_false_path -from [get_ports {cfg_d[*] cfg_d_n[*] cfg_gate[*]}]
