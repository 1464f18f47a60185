* farwire logic of ${cell}: every input state, each output pulled up and then down through ${pull} ohm
${corner}
${netlist}
${supplies}
vhigh farwire_high 0 {vdd}
${inputs}
${pulls}
xdut ${ports} ${cell}

.control
set num_threads=1
${points}
.endc
.end
