* werom step: ${item} full network, input slew ${slew} ps (20% to 80%)
${nodes}
${elements}
vdrv ${driver} 0 pwl(0 0 ${t_rise} 1)
.option ${options}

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
