* farwire capacitance of ${cell} ${output} with the driver off, in each state that lets it float, over a ${ramp} s ramp
${corner}
.option method=gear reltol=1e-4
${netlist}
${supplies}
${inputs}
vz ${output} 0 pwl(0 0 1 0)
xdut ${ports} ${cell}

.control
set num_threads=1
${states}
.endc
.end
