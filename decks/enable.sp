* farwire enable ${cell}: ${input} to ${output}, ${sense}, ${state}
${corner}
.option method=gear reltol=1e-4
${netlist}
${supplies}
${sides}
vin ${input} 0 pwl(0 0 1 0)
xdut ${ports} ${cell}
cload ${output} 0 1f
* pulls the floating output to the rail it leaves, and lets it go before the edge
vhold_level hold_level 0 0
vhold_on hold_on 0 pwl(0 0 1 0)
bhold ${output} 0 i=v(hold_on)*(v(${output})-v(hold_level))

.control
set num_threads=1
${points}
.endc
.end
