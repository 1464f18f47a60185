* farwire lane power of ${cell}: ${cycles} cycles of ${period} s, ${slew} s input slew, ${load} F on ${output}${held}
${corner}
.option method=gear reltol=1e-4
${netlist}
${supplies}
vin ${input} 0 pulse(0 {vdd} 0 ${rise} ${fall} ${width} ${period})
${holds}${bus}xdut ${ports} ${cell}
cload ${output} 0 ${load}

.control
set num_threads=1
tran ${step} ${stop} 0 ${max_step}
${charges}
meas tran low min v(${output}) from=${from} to=${stop}
meas tran high max v(${output}) from=${from} to=${stop}
let power = -(${charge_sum}) * ${vdd} / (${stop} - ${from})
echo "farwire: power = $&power"
echo "farwire: low = $&low"
echo "farwire: high = $&high"
.endc
.end
