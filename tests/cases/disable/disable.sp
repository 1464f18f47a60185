* farwire disable-check, the second deck of a disable arc: @TITLE@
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
tran @STEP@ @STOP@ 0 @STEP@
wrdata @WAVES@ v(@INPUT@) i(vheld)
quit 0
.endc
.end
