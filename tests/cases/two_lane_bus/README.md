# Two-lane bus cases

`bus.lib` holds one made-up fw_ebufn_2_serp2880 in picoseconds and femtofarads and `plain.lib` one sky130_fd_sc_hd__inv_2 in nanoseconds and picofarads, so that a unit slip in `sta/two_lane_bus.tcl` shows. The lane's Z carries 247.2425 fF, the C_Z of the written lane, and the inverter's A 4.5 fF, so the net of `top.v` totals 498.985 fF, and the lane's 2 by 2 tables are read off the grid on both axes there (`test_two_lane_bus.cpp` works the delays out from the tables). `bus.lib` stops the lane's max_capacitance at 403 fF, past which the net lies, and `bus_wide.lib` is the same library with 644 fF. `top.v` is the netlist that `scripts/bench-two-lane-bus` writes. `fake_sta` stands in for OpenSTA in `tests/two_lane_bus.sh`, printing a file of lines and exiting with a given status.

The netlists come from `tests/fixtures/logic`.
