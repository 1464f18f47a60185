meas tran q_${supply} integ i(v${supply}) from=${start} to=${stop}
