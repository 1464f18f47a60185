* farwire leakage of ${cell} in every input state
${corner}
${netlist}
${supplies}
${inputs}
xdut ${ports} ${cell}

.control
set num_threads=1
${states}
.endc
.end
