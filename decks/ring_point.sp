* one ring transient at ${length_mm} mm
alterparam lenmm=${length_mm}
reset
tran ${tstep} ${tstop}
meas tran period trig v(${probe}) val=${half_vdd} rise=2 targ v(${probe}) val=${half_vdd} rise=5
let tau = period / 3 / ${transitions}
echo "farwire: ${name} = $&tau"
