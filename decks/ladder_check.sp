* ladder check of ${layer}: ${segments} pi segments against a uniform RC line
${models}

${ladder}
.model ${name}_urc urc rperl=${rperl} cperl=${cperl} fmax=${fmax}

* one edge, two lines, same source resistance and load
Vsrc src 0 pwl(0 0 ${start} 0 ${edge} 1)
Rs_ladder src ladder_in ${source_ohm}
Xladder ladder_in ladder_out ${name}
Cload_ladder ladder_out 0 ${load_f}
Rs_urc src urc_in ${source_ohm}
* l is in metres, and ngspice leaves it alone under the kit's .option scale
Uurc urc_in urc_out 0 ${name}_urc l=${length_m}
Cload_urc urc_out 0 ${load_f}

* end-to-end resistance of a second ladder, 1 V across it
Vhot hot_in 0 dc 1
Xhot hot_in hot_out ${name}
Vhot_sense hot_out 0 dc 0

.control
set num_threads=1

* The URC model has no temperature coefficient, so both lines are compared at tnom.
option temp=${tref_c}
tran ${tstep} ${tstop} 0 ${tstep}
meas tran ladder_delay trig v(src) val=0.5 rise=1 targ v(ladder_out) val=0.5 rise=1
meas tran urc_delay trig v(src) val=0.5 rise=1 targ v(urc_out) val=0.5 rise=1
echo "farwire: ladder_delay = $&ladder_delay"
echo "farwire: urc_delay = $&urc_delay"

option temp=${hot_c}
op
let ladder_hot_ohm = 1 / i(vhot_sense)
echo "farwire: ladder_hot_ohm = $&ladder_hot_ohm"
.endc
.end
