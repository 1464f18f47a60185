* farwire ring oscillator, ${stages} stages of ${driver} into the ${load} line
${corner}
.option reltol=1e-4
.param lenmm=${first_length_mm}
.param rline={lenmm*${r_ohm_per_mm}} cline={lenmm*${c_farad_per_mm}}

${driver_subckt}
${line_subckt}

vsupply ${power} 0 {vdd}
${ring}
${initial}

* autostop ends each transient just past the probe's fifth rise. The stop time is only a bound,
* and the steps up to that rise are the same as in a full run.
.option autostop
.meas tran ring_done trig v(${probe}) val=${half_vdd} rise=2 targ v(${probe}) val=${half_vdd} rise=5

.control
set num_threads=1
${points}
.endc
.end
