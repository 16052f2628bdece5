* werom arc: ${cell} ${related} to ${pin}, output ${output_edge}, ${corner}
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}

xdut ${ports} ${cell}
${supplies}
vin ${input} 0 pwl(0 0 1 0)
${side_inputs}
cload ${output} 0 1f

.control
set num_threads=1
save v(${input}) v(${output})
*@ each point
${side_levels}
alter cload = ${load}
alter @vin[pwl] = [ 0 ${v_before} ${t_start} ${v_before} ${t_end} ${v_after} ]
tran ${t_step} ${t_stop} 0 ${t_max}
meas tran delay_${k} trig v(${input}) val=${v_input} ${input_edge}=1 targ v(${output}) val=${v_output} ${output_edge}=1
meas tran transition_${k} trig v(${output}) val=${v_first} ${output_edge}=1 targ v(${output}) val=${v_second} ${output_edge}=1
destroy all
*@ end
quit
.endc
.end
