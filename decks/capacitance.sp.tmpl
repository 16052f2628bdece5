* werom pin capacitance: ${cell} pin ${pin}, charge over swing, ${corner}
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}

xdut ${ports} ${cell}
${supplies}
vin ${input} 0 pwl(0 0 1 0)
${side_inputs}
${output_loads}

.control
set num_threads=1
save i(vin)
*@ each point
${side_levels}
alter @vin[pwl] = [ 0 ${v_before} ${t_start} ${v_before} ${t_end} ${v_after} ]
tran ${t_step} ${t_stop} 0 ${t_max}
meas tran charge_${k} integ i(vin) from=0 to=${t_last}
meas tran standing_${k} find i(vin) at=${t_last}
destroy all
*@ end
quit
.endc
.end
