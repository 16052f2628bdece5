# Bands without cells where the lower layers are closed, so that long nets climb to Metal4 and Metal5
# die coordinates in um: a vertical band for horizontal runs, a horizontal band for vertical runs
set_global_routing_region_adjustment {460 40 520 640} -layer Metal2 -adjustment 1.0
set_global_routing_region_adjustment {460 40 520 640} -layer Metal3 -adjustment 1.0
set_global_routing_region_adjustment {40 540 1680 570} -layer Metal2 -adjustment 1.0
