* ${name}: input ${edge} over ${slew} s after a whole cycle, ${output} floating on the bus
${after}
alter @vin[pwl] = [ 0 ${from} ${warm} ${from} ${warm_end} ${to} ${back} ${to} ${back_end} ${from} ${ramp_start} ${from} ${ramp_end} ${to} ${stop} ${to} ]
alter cload = ${load}
tran ${step} ${stop} 0 ${max_step}
let supply_power = -(${supply_power})
meas tran supply_energy integ supply_power from=${start} to=${stop}
meas tran load_charge integ i(vprobe) from=${start} to=${stop}
${supply}
echo "farwire: e${name} = $&supply_energy"
echo "farwire: c${name} = $&load_charge"
destroy all
