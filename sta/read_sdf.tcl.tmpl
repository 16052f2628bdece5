# OpenSTA read-back of werom's SDF and sink slews, filled in by werom/sdf.py

foreach path @LIBERTY_FILES@ {
  read_liberty $path
}
read_verilog @VERILOG@
link_design @TOP@
read_spef @SPEF@
read_sdf @SDF@

# The slews are in the library's time unit, so the file must be sourced
# before set_cmd_units turns every figure below into ps.
source @TRANSITIONS@

report_annotated_delay -net -from_in_ports -to_out_ports -report_annotated -report_unannotated > @ANNOTATION@

set_cmd_units -time ps
sta::find_delays

# delay and load slew of every wire the report lists
set report [open @ANNOTATION@]
set wires [open @WIRES@ w]
foreach line [split [read $report] "\n"] {
  if {![regexp {^ (?:internal|primary input|primary output) net +(\S+) -> (\S+) ?$} $line -> from to]} {
    continue
  }
  # the report spells names as find_pin takes them, with \[ \] \/ escaped
  set driver [sta::find_pin $from]
  set load [sta::find_pin $to]
  set edge [get_timing_edges -from $driver -to $load]
  set row [list $from $to]
  foreach property {delay_min_rise delay_max_rise delay_min_fall delay_max_fall} {
    lappend row [get_property $edge $property]
  }
  foreach property {slew_min_rise slew_max_rise slew_min_fall slew_max_fall} {
    lappend row [get_property $load $property]
  }
  puts $wires [join $row "\t"]
}
close $report
close $wires
