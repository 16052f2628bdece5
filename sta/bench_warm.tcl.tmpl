# Warm delay calculation of make bench, filled in by bench/bench.py
read_liberty @LIBERTY@
read_verilog @VERILOG@
link_design @TOP@
read_spef @SPEF@
set_delay_calculator @CALCULATOR@
sta::find_delays

# A second find_delays returns at once, so every pass first drops the arc
# delays with delays_invalid and then computes the whole graph again.
set times {}
for {set pass 0} {$pass < @REPEAT@} {incr pass} {
  sta::delays_invalid
  set start [clock microseconds]
  sta::find_delays
  lappend times [expr {[clock microseconds] - $start}]
}
puts "find_delays_us $times"
