* ${name}: input ${edge} over ${slew} s, ${load} F on ${output}
${after}
alter @vin[pwl] = [ 0 ${from} ${start} ${from} ${end} ${to} ${stop} ${to} ]
alter cload = ${load}
tran ${step} ${stop} 0 ${max_step}
let supply_power = -(${supply_power})
let output_power = v(${output}) * i(vprobe)
meas tran supply_energy integ supply_power from=${start} to=${stop}
meas tran output_energy integ output_power from=${start} to=${stop}
${supply}
echo "farwire: e${name} = $&supply_energy"
echo "farwire: o${name} = $&output_energy"
destroy all
