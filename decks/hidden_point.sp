* ${name}: input ${edge} over ${slew} s, the output still
${after}
alter @vin[pwl] = [ 0 ${from} ${start} ${from} ${end} ${to} ${stop} ${to} ]
alter cload = ${load}
tran ${step} ${stop} 0 ${max_step}
${supply}
destroy all
