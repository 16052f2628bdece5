# One OpenSTA run of werom study-opensta: one delay calculator at one input slew

foreach path @LIBERTY_FILES@ {
  read_liberty $path
}
read_verilog @VERILOG@
link_design @TOP@
read_spef @SPEF@

set_cmd_units -time ps -capacitance fF
report_units

# Switching calculators after delays had been found once gave stale wire
# delays (0 ps from dmp_ceff_two_pole after dmp_ceff_elmore), so every run
# sets its calculator once, before anything is timed.
set_delay_calculator @CALCULATOR@
foreach stage @STAGES@ {
  set_assigned_transition @SLEW@ [get_pins [lindex $stage 2]]
}

# Found level by level as the reports asked for them, arnoldi's wire delays on
# c2_n4 and c3_n4 came out 0 ps once another net had been reported first, so
# every arc of the graph is found here before any report.
sta::find_delays

# sta::report_line, not puts, so that our lines keep their place among OpenSTA's
foreach stage @STAGES@ {
  lassign $stage net instance input output sinks
  set cell [get_property [get_cells $instance] liberty_cell]
  sta::report_line "stage $net $instance [get_name $cell] [get_name [get_property $cell library]]"
  report_slews -digits @DIGITS@ [get_pins $input]
  report_slews -digits @DIGITS@ [get_pins $output]
  report_net -digits @DIGITS@ $net
  foreach sink $sinks {
    report_edges -from [get_pins $output] -to [get_pins $sink] -digits @DIGITS@
    report_slews -digits @DIGITS@ [get_pins $sink]
  }
}
