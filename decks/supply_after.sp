* the supply current once the input has settled at its new level
alter @vin[pwl] = [ 0 ${to} ${stop} ${to} ]
alter cload = ${load}
op
let after = -(${currents})
echo "farwire: a${name} = $&after"
destroy all
