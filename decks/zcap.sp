* farwire capacitance of ${cell} ${output} with the driver off, ${state}, over a ${ramp} s ramp
${corner}
.option method=gear reltol=1e-4
${netlist}
${supplies}
${sides}
vz ${output} 0 pwl(0 0 ${start} 0 ${end} {vdd} ${stop} {vdd})
xdut ${ports} ${cell}

.control
set num_threads=1
* the charge runs on after the ramp until a lane's line has settled
tran ${step} ${stop} 0 ${max_step}
meas tran q_rise integ i(vz) from=${start} to=${stop}
let c_rise = abs(q_rise) / ${vdd}
echo "farwire: rise = $&c_rise"
destroy all
alter @vz[pwl] = [ 0 ${vdd} ${start} ${vdd} ${end} 0 ${stop} 0 ]
tran ${step} ${stop} 0 ${max_step}
meas tran q_fall integ i(vz) from=${start} to=${stop}
let c_fall = abs(q_fall) / ${vdd}
echo "farwire: fall = $&c_fall"
.endc
.end
