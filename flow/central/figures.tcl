# Floorplan and instances of the routed block, written for flow/central/report.py.
read_db $::env(UMTESS_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

proc microns { rect dbu } {
  return [format "%.4f\t%.4f\t%.4f\t%.4f" [expr {[$rect xMin] / double($dbu)}] \
            [expr {[$rect yMin] / double($dbu)}] [expr {[$rect xMax] / double($dbu)}] \
            [expr {[$rect yMax] / double($dbu)}]]
}

set out [open $::env(UMTESS_OUT) w]
puts $out "# written by flow/central/figures.tcl"
puts $out "die\t[microns [$block getDieArea] $dbu]"
puts $out "core\t[microns [$block getCoreArea] $dbu]"
puts $out "rows\t[llength [$block getRows]]"
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  puts $out [format "instance\t%s\t%s\t%s\t%.4f\t%.4f" [$inst getName] [$master getName] [$master getType] \
               [expr {[$master getWidth] / double($dbu)}] [expr {[$master getHeight] / double($dbu)}]]
}
puts $out end
close $out
