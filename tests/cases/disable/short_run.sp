* A case of farwire disable-check: its deck with a run that ends at 0.1 ns, before the edge
* starts, so that nothing can be measured (it would run to @STOP@ s). @TITLE@
* Written apart from decks/: the input is one straight ramp, the output pin is held at
* mid-swing by vheld, and ngspice only writes the waveforms. farwire disable-check reads them:
* the input's threshold crossing, and the first time after the ramp starts that the current
* through vheld has fallen to a tenth of its value before the edge.
.include "@HEADER@"
.include "@NETLIST@"

@SOURCES@
xcell @PORTS@ @CELL@
vheld @OUTPUT@ 0 dc @MID@

.options reltol=1e-5
.control
* one thread each, as several decks run at once
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran @STEP@ 0.1n 0 @STEP@
wrdata @WAVES@ v(@INPUT@) i(vheld)
quit 0
.endc
.end
