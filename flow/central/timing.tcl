# Worst path of the routed block at one corner, with the flow's parasitics.
read_liberty $::env(UMTESS_LIBERTY)
read_verilog $::env(UMTESS_NETLIST)
link_design umtess_central_slice
read_spef $::env(UMTESS_SPEF)
read_sdc $::env(UMTESS_SDC)
report_checks -path_delay max -format full -fields {slew cap input_pins} -digits 4
report_parasitic_annotation -report_unannotated
puts "rating checks"
report_check_types -max_capacitance -max_slew -max_fanout -violators -digits 5
puts "rating checks done"
puts "timing.tcl done"
