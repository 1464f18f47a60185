* ${name}: input ${edge} over ${slew} s, ${output} from ${held} V, ${load} F outside
alter @vhold_on[pwl] = [ 0 0 ${stop} 0 ]
${after}
alter @vin[pwl] = [ 0 ${from} ${start} ${from} ${end} ${to} ${stop} ${to} ]
alter cload = ${load}
alter @vhold_level[dc] = ${held}
alter @vhold_on[pwl] = [ 0 0 ${hold_from} 0 ${hold_on} ${hold} ${hold_until} ${hold} ${released} 0 ${stop} 0 ]
tran ${step} ${stop} 0 ${max_step}
meas tran t_in when v(${input})=${input_level} ${input_edge}=1
meas tran t_out when v(${output})=${output_level} ${output_edge}=1
meas tran t_first when v(${output})=${first_level} ${output_edge}=1
meas tran t_second when v(${output})=${second_level} ${output_edge}=1
let delay = t_out - t_in
let transition = (t_second - t_first) / ${derate}
echo "farwire: d${name} = $&delay"
echo "farwire: s${name} = $&transition"
${supply}
destroy all
