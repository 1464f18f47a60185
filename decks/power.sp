* farwire v i energy of ${cell}: ${input} ${what}, ${state}
${corner}
* The integral of v i needs a tighter tolerance than the arc decks: at reltol=1e-4 a 10 ps edge
* into a 2.88 mm line reads 3% off a converged run, at 1e-6 within 0.2%.
.option method=trap reltol=1e-6
${netlist}
${supplies}
${sides}
vin ${input} 0 pwl(0 0 1 0)
xdut ${ports} ${cell}
vprobe ${output} load 0
cload load 0 1f

.control
set num_threads=1
${points}
.endc
.end
