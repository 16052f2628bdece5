# The flow must keep the netlist as written, so nothing may be resized, buffered or removed
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
