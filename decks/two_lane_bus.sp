* farwire two-lane bus: ${lane} as ${active} and ${idle}, ${output} of both on ${net}, ${receiver} ${receiver_input} on ${net}; ${data} of ${active} ${edge} over ${slew} s
${corner}
.option method=gear reltol=1e-4
${lane_netlist}
${receiver_netlist}
${supplies}
vin ${active}_${data} 0 pwl(0 ${from} ${start} ${from} ${end} ${to} ${stop} ${to})
${holds}
x${active} ${active_ports} ${lane}
x${idle} ${idle_ports} ${lane}
xreceiver ${receiver_ports} ${receiver}

.control
set num_threads=1
tran ${step} ${stop} 0 ${max_step}
meas tran t_in when v(${active}_${data})=${input_level} ${input_edge}=1
meas tran t_out when v(${net})=${output_level} ${output_edge}=1
meas tran t_first when v(${net})=${first_level} ${output_edge}=1
meas tran t_second when v(${net})=${second_level} ${output_edge}=1
let delay = t_out - t_in
let transition = (t_second - t_first) / ${derate}
echo "farwire: delay = $&delay"
echo "farwire: transition = $&transition"
.endc
.end
