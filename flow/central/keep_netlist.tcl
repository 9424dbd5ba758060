# The block must keep exactly the cells of its netlist, and the library has no buffer
# yet. The flow calls repair_design at placement and clock tree synthesis whatever
# its settings, so both do nothing here; the block has no clock.
proc repair_design_helper { } {
  puts "repair_design is not run: the block keeps its netlist's cells"
}

proc repair_clock_inverters { args } {
  puts "repair_clock_inverters is not run: the block has no clock"
}

proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis is not run: the block has no clock"
}
