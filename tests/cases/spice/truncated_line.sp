* piece of control lines cut in the middle of a line without a placeholder
alter r1 = ${r}
tran 1p 1n
meas tran t_out when v(out)=0.5 rise=1
let tau = t_ou