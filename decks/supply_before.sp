* the supply current before the edge, with the input at its old level
alter @vin[pwl] = [ 0 ${from} ${stop} ${from} ]
alter cload = ${load}
op
let before = -(${currents})
echo "farwire: b${name} = $&before"
destroy all
