* farwire comb load: the line's capacitance lumped on the driver output
.subckt ${name} in out
rshort in out 1m
cline in 0 {cline}
.ends ${name}
