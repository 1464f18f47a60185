* ${name}: input ${edge} over ${slew} s, ${output} held at ${mid} V
alter @vin[pwl] = [ 0 ${from} ${start} ${from} ${end} ${to} ${stop} ${to} ]
tran ${step} ${stop} 0 ${max_step}
meas tran t_in when v(${input})=${input_level} ${input_edge}=1
meas tran i_on find i(vmid) at=${start}
let tenth = 0.1 * i_on
meas tran t_off when i(vmid)=$&tenth cross=1 td=${start}
let delay = t_off - t_in
echo "farwire: d${name} = $&delay"
destroy all
