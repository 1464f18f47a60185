* farwire disable-check deck cut short: @TITLE@
* The run ends at 0.1 ns, before the edge starts, so nothing can be measured (the full deck stops at @STOP@ s).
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
