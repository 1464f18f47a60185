* farwire disable ${cell}: ${input} to ${output}, ${sense}, ${state}
${corner}
.option method=gear reltol=1e-5
${netlist}
${supplies}
${sides}
vin ${input} 0 pwl(0 0 1 0)
xdut ${ports} ${cell}
* holds the output at mid-swing, so that the cell drives its full current into it
vmid ${output} 0 ${mid}

.control
set num_threads=1
${points}
.endc
.end
