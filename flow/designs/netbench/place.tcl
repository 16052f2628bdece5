# Places every instance and port of netbench where placement.tcl says
source [file join [file dirname [info script]] placement.tcl]

set block [ord::get_db_block]
set core [$block getCoreArea]
set die [$block getDieArea]
set dbu [$block getDefUnits]
set rows [$block getRows]
set site_width [[[lindex $rows 0] getSite] getWidth]

# rows by their index from the bottom of the core
set row_by_y {}
foreach row $rows {
  lappend row_by_y [list [lindex [$row getOrigin] 1] $row]
}
set row_by_y [lsort -integer -index 0 $row_by_y]

foreach entry $netbench_cells {
  lassign $entry name cell x_um row_index
  set row [lindex $row_by_y $row_index 1]
  if { $row eq "" } {
    utl::error FLW 9001 "netbench: no row $row_index for $name"
  }
  lassign [$row getOrigin] row_x row_y
  set sites [expr { round($x_um * $dbu / double($site_width)) }]
  set x [expr { [$core xMin] + $sites * $site_width }]
  set inst [$block findInst $name]
  if { $inst eq "NULL" } {
    utl::error FLW 9002 "netbench: no instance $name"
  }
  $inst setOrient [$row getOrient]
  $inst setLocation $x $row_y
  $inst setPlacementStatus FIRM
}

# ports on Metal3 at the die edge, centred on their row
foreach entry $netbench_ports {
  lassign $entry port edge row_index
  set row [lindex $row_by_y $row_index 1]
  set y [expr { ([lindex [$row getOrigin] 1] + [[$row getSite] getHeight] / 2) / double($dbu) }]
  if { $edge eq "W" } {
    set x [expr { [$die xMin] / double($dbu) }]
  } else {
    set x [expr { [$die xMax] / double($dbu) }]
  }
  place_pin -pin_name $port -layer Metal3 -location [list $x $y] -pin_size {0.3 0.6} -force_to_die_boundary
}
