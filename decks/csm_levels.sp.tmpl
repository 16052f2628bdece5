* werom csm levels: ${cell}, every node at one operating point per input state, ${corner}
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}

xdut ${ports} ${cell}
${supplies}
${input_sources}

.control
set num_threads=1
set numdgt=9
*@ each point
${levels}
op
${readings}
destroy all
*@ end
quit
.endc
.end
