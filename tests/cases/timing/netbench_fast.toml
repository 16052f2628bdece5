# Primary inputs of netbench for werom run: straight ramps of this 20% to 80% slew
corner = "fast"
order = 8
input_slew_ps = 60.0
output_load_fF = 5.0
