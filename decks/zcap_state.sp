* state ${name}: ${state}
${levels}
* the charge runs on after the ramp until a lane's line has settled
alter @vz[pwl] = [ 0 0 ${start} 0 ${end} ${vdd} ${stop} ${vdd} ]
tran ${step} ${stop} 0 ${max_step}
meas tran q_rise integ i(vz) from=${start} to=${stop}
let c_rise = abs(q_rise) / ${vdd}
echo "farwire: rise_${name} = $&c_rise"
destroy all
alter @vz[pwl] = [ 0 ${vdd} ${start} ${vdd} ${end} 0 ${stop} 0 ]
tran ${step} ${stop} 0 ${max_step}
meas tran q_fall integ i(vz) from=${start} to=${stop}
let c_fall = abs(q_fall) / ${vdd}
echo "farwire: fall_${name} = $&c_fall"
destroy all
