* ${name}: input ${edge} over ${slew} s after a whole cycle, the output floating on the bus
${after}
alter @vin[pwl] = [ 0 ${from} ${warm} ${from} ${warm_end} ${to} ${back} ${to} ${back_end} ${from} ${ramp_start} ${from} ${ramp_end} ${to} ${stop} ${to} ]
alter cload = ${load}
tran ${step} ${stop} 0 ${max_step}
${supply}
destroy all
