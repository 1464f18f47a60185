* ${input}: ${state}
${levels}
alter @vin_${input}[pwl] = [ 0 0 ${start} 0 ${end} ${vdd} ${hold} ${vdd} ]
tran ${step} ${stop} 0 ${max_step}
meas tran q_rise integ i(vin_${input}) from=${start} to=${end}
let c_rise = abs(q_rise) / ${vdd}
echo "farwire: rise_${input} = $&c_rise"
destroy all
alter @vin_${input}[pwl] = [ 0 ${vdd} ${start} ${vdd} ${end} 0 ${hold} 0 ]
tran ${step} ${stop} 0 ${max_step}
meas tran q_fall integ i(vin_${input}) from=${start} to=${end}
let c_fall = abs(q_fall) / ${vdd}
echo "farwire: fall_${input} = $&c_fall"
destroy all
