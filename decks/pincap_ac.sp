* farwire small-signal pin capacitance of ${cell}: ${pin}, ${state}, ${steps} bias steps of ${bias_step} V at ${frequency} Hz
${corner}
${netlist}
${supplies}
${sides}
vpin ${pin} 0 dc 0 ac ${amplitude}
xdut ${ports} ${cell}

.control
set num_threads=1
let k = 0
while k <= ${steps}
  alter vpin dc = k * ${bias_step}
  ac lin 1 ${frequency} ${frequency}
  let c = -imag(i(vpin)) / (2 * pi * ${frequency} * ${amplitude})
  echo "farwire: c$&k = $&c"
  destroy all
  let k = k + 1
end
.endc
.end
