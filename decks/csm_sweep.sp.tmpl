* werom csm sweep: ${cell} stage ${output} against ${inputs}, ${corner}
.lib ${models} ${section}
.temp ${temp}
.option ${options}

${devices}
${supplies}
${held}
${drives}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save ${saves}
*@ each point
${outer}
dc ${sweep}
wrdata ${data} ${saves}
destroy all
*@ end
quit
.endc
.end
