* ${name}: input ${edge} over ${slew} s, ${output} held at ${held} V until ${released} s, window from ${start} s, ${load} F outside
${after}
alter @vin[pwl] = [ 0 ${from} ${ramp_start} ${from} ${ramp_end} ${to} ${stop} ${to} ]
alter cload = ${load}
alter @vrail[dc] = ${held}
alter @vgate[pwl] = [ 0 0 ${hold_from} 0 ${hold_on} 1 ${hold_until} 1 ${released} 0 ${stop} 0 ]
tran ${step} ${stop} 0 ${max_step}
let supply_power = -(${supply_power})
meas tran supply_energy integ supply_power from=${start} to=${stop}
meas tran load_charge integ i(vprobe) from=${start} to=${stop}
meas tran start_level find v(${output}) at=${start}
${supply}
echo "farwire: e${name} = $&supply_energy"
echo "farwire: c${name} = $&load_charge"
echo "farwire: h${name} = $&start_level"
alter @vgate[pwl] = [ 0 0 ${stop} 0 ]
destroy all
