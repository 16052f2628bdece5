* werom leakage: ${cell}, one operating point per input state, ${corner}
.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}

xdut ${ports} ${cell}
${supplies}
${input_sources}

.control
set num_threads=1
*@ each point
${levels}
op
let leakage_${k} = -${vdd} * i(vvdd)
print leakage_${k}
destroy all
*@ end
quit
.endc
.end
