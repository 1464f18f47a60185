* ${name}: ${state}
${levels}
op
let current = -(${currents})
echo "farwire: ${name} = $&current"
destroy all
