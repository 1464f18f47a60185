* farwire v i energy of ${cell}: ${input} enabling and disabling ${output}, ${state}
${corner}
* reltol as in power.sp, for the integral of v i
.option method=trap reltol=1e-6
${netlist}
${supplies}
${sides}
vin ${input} 0 pwl(0 0 1 0)
xdut ${ports} ${cell}
vprobe ${output} load 0
cload load 0 1f
* A smooth switch (negative vh) ties the floating output to a rail before an enable edge. It is
* open outside the hold, where its roff leaks under 2 pA.
vrail rail 0 0
vgate gate 0 pwl(0 0 1 0)
shold ${output} rail gate 0 hold
.model hold sw vt=0.5 vh=-0.4 ron=${ron} roff=1e12

.control
set num_threads=1
${points}
.endc
.end
