* farwire arc ${cell}: ${input} to ${output}, ${sense}, ${state}
${corner}
.option method=gear reltol=1e-4
${netlist}
${supplies}
${sides}
vin ${input} 0 pwl(0 0 1 0)
xdut ${ports} ${cell}
cload ${output} 0 1f

.control
set num_threads=1
${points}
.endc
.end
