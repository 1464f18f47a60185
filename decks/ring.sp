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

.control
set num_threads=1
${points}
.endc
.end
