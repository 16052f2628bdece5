* werom receiver charge: ${cell} pin ${pin}, before and after the input's 50% point, ${corner}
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
save v(${input}) i(vin)
*@ each point
alter @vin[pwl] = [ 0 ${v_before} ${t_start} ${v_before} ${t_end} ${v_after} ]
tran ${t_step} ${t_stop} 0 ${t_max}
meas tran middle_${k} when v(${input})=${v_middle} cross=1
meas tran early_${k} integ i(vin) from=0 to=middle_${k}
meas tran late_${k} integ i(vin) from=middle_${k} to=${t_last}
meas tran standing_${k} find i(vin) at=${t_last}
destroy all
*@ end
quit
.endc
.end
