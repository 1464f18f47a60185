let charge = -(${charges})
echo "farwire: q${name} = $&charge"
echo "farwire: w${name} = ${window}"
