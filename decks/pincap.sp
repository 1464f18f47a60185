* farwire pin capacitances of ${cell}: each input over a ${ramp} s ramp, the others at its state
${corner}
.option method=gear reltol=1e-4
${netlist}
${supplies}
${inputs}
xdut ${ports} ${cell}

.control
set num_threads=1
${pins}
.endc
.end
