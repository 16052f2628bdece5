* werom csm capacitance: ${cell} stage ${output}, small-signal charge at ${frequency} Hz, ${corner}
.lib ${models} ${section}
.temp ${temp}
.option ${options}

${devices}
${supplies}
${held}
${sources}

.control
set num_threads=1
set numdgt=9
*@ each point
${levels}
${excitation}
ac lin 1 ${frequency} ${frequency}
${readings}
destroy all
*@ end
quit
.endc
.end
