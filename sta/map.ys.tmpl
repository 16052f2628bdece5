# Yosys mapping of sta/map_top.v onto one of our libraries
read_liberty -lib {liberty}
read_verilog {design}
synth -top {top} -flatten
{mapping}
insbuf -buf {buffer} {buffer_in} {buffer_out}
opt_clean -purge
check -assert
tee -o {stat} stat -json
