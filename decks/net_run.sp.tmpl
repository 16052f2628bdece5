* werom net run: ${title}, input ${input_edge}, ${corner}
.lib ${models} ${section}
${includes}
.temp ${temp}
.option ${options}

vvdd vdd 0 ${vdd}
vvss vss 0 0
${source}

${stages}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ${saves}
tran ${t_step} ${t_stop} 0 ${t_max}
wrdata ${data} ${saves}
quit
.endc
.end
