# One timed OpenSTA run of make bench, filled in by bench/bench.py
read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design @TOP@
read_spef @SPEF@

# find_delays computes every arc of the graph, whatever the paths need
set calculator @CALCULATOR@
if {$calculator ne "none"} {
  set_delay_calculator $calculator
  sta::find_delays
  report_checks -unconstrained -digits 6 -fields {input_pins slew cap} > @REPORT@
}
