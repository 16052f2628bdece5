# OpenSTA read of one netlist and its annotation, filled in by werom check sta

# Our Liberty goes first. OpenSTA links a cell to the first library that
# defines it, but times it with the last one read (reports/study_opensta.md),
# so this read checks links and annotation only, never our tables.
foreach path @LIBERTY_FILES@ {
  read_liberty $path
}

read_verilog @VERILOG@
link_design @TOP@

# library of every leaf instance
set links [open @LINKS@ w]
foreach instance [get_cells -hierarchical *] {
  if {[get_property $instance is_hierarchical]} {
    continue
  }
  set cell [get_property $instance liberty_cell]
  if {$cell eq "NULL"} {
    puts $links "[get_full_name $instance]\t[get_property $instance ref_name]\t-\t-"
  } else {
    set library [get_property $cell library]
    puts $links "[get_full_name $instance]\t[get_property $instance ref_name]\t[get_name $library]\t[get_property $library filename]"
  }
}
close $links

# net and load count of every driver
set drivers [open @DRIVERS@ w]
foreach net [get_nets -hierarchical *] {
  set sources {}
  set loads 0
  set pins [$net connected_pin_iterator]
  while {[$pins has_next]} {
    set pin [$pins next]
    if {[$pin is_driver]} {
      lappend sources $pin
    }
    if {[$pin is_load]} {
      incr loads
    }
  }
  $pins finish
  foreach pin $sources {
    puts $drivers "[get_full_name $pin]\t[get_full_name $net]\t$loads"
  }
}
foreach pin [get_pins -hierarchical *] {
  if {[$pin is_driver] && [$pin net] eq "NULL"} {
    puts $drivers "[get_full_name $pin]\t-\t0"
  }
}
close $drivers

# annotation
foreach path @SPEF_FILES@ {
  read_spef $path
}

report_parasitic_annotation -report_unannotated > @ANNOTATION@
