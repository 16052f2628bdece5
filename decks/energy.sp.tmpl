* werom energy: ${cell} ${related} to ${pin}, output ${output_edge}, ${corner}
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}

xdut ${ports} ${cell}
${supplies}
vin ${input} 0 pwl(0 0 1 0)
${side_inputs}
vload ${output} output_load 0
cload output_load 0 1f

.control
set num_threads=1
save i(vvdd) i(vvss) i(vload)
*@ each point
${side_levels}
alter cload = ${load}
alter @vin[pwl] = [ 0 ${v_before} ${t_start} ${v_before} ${t_end} ${v_after} ]
tran ${t_step} ${t_stop} 0 ${t_max}
meas tran supply_${k} integ i(vvdd) from=0 to=${t_last}
meas tran supply_end_${k} find i(vvdd) at=${t_last}
meas tran ground_${k} integ i(vvss) from=0 to=${t_last}
meas tran ground_end_${k} find i(vvss) at=${t_last}
meas tran load_${k} integ i(vload) from=0 to=${t_last}
destroy all
*@ end
quit
.endc
.end
