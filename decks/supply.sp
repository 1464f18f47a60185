meas tran q_${supply} integ i(v${supply}) from=${start} to=${stop}
meas tran b_${supply} find i(v${supply}) at=${start}
