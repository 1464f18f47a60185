let charge = -(${charges})
let before = -(${befores})
echo "farwire: q${name} = $&charge"
echo "farwire: b${name} = $&before"
echo "farwire: w${name} = ${window}"
