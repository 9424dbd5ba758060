source [file join [file dirname [info script]] setup.tcl]

# SIGNAL PINS
# Every cell with signal pins is analysed, so taps and fills drop out.
set pins {}
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] in {POWER GROUND}} {
      continue
    }
    lappend pins $iterm [$iterm getNet]
  }
}

# ONE PIN AT A TIME
# pin_access stops at the first pin of a cell that has no access point, and
# OpenROAD skips unconnected pins, so each signal pin is analysed with every
# other one left unconnected. That gives a figure for the pins after a failing one.
foreach {iterm net} $pins {
  if {$net ne "NULL"} {
    $iterm disconnect
  }
}

set rows {}
foreach {iterm net} $pins {
  set inst [$iterm getInst]
  set mterm [$iterm getMTerm]
  set row [list [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [$mterm getName]]
  if {$net eq "NULL" || [llength [$net getBTerms]] == 0} {
    lappend rows [list {*}$row - no_port]
    continue
  }

  $iterm connect $net
  if {[catch {pin_access} message]} {
    # The only connected cell pin is this one, so DRT-0073 names it.
    set message [regsub -all {\s+} $message " "]
    if {$message eq "DRT-0073"} {
      lappend rows [list {*}$row 0 $message]
    } else {
      lappend rows [list {*}$row - $message]
    }
  } else {
    set count 0
    set other 0
    foreach point [$block getAccessPoints] {
      set mpin [$point getMPin]
      if {$mpin eq "NULL"} {
        continue
      }
      if {[$mpin getMTerm] eq $mterm} {
        incr count
      } else {
        incr other
      }
    }
    if {$other > 0} {
      lappend rows [list {*}$row - stale_access_points]
    } else {
      lappend rows [list {*}$row $count ok]
    }
  }
  $iterm disconnect
}

# RESULTS
set results [open $::env(UMTESS_OUT)/access.tsv w]
puts $results "# written by flow/pin_access/access.tcl"
foreach row $rows {
  puts $results [join [concat pin $row] \t]
}
puts $results end
close $results
