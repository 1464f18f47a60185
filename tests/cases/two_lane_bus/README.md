# Two-lane bus cases

The two libraries use different units, so that a unit slip in `sta/two_lane_bus.tcl` shows. The lane's Z carries 247.2425 fF, the C_Z of the written lane, and the inverter's A carries 4.5 fF. The net of `top.v` therefore totals 498.985 fF, where the lane's 2 by 2 tables are read off the grid on both axes. `test_two_lane_bus.cpp` works the delays out from the tables.

| file | what it holds |
|---|---|
| `bus.lib` | one made-up fw_ebufn_2_serp2880 in ps and fF, with max_capacitance at 403 fF, which the net is past |
| `bus_wide.lib` | the same library with max_capacitance at 644 fF |
| `plain.lib` | one sky130_fd_sc_hd__inv_2 in ns and pF |
| `top.v` | the netlist that `scripts/bench-two-lane-bus` writes |
| `fake_sta` | a stand-in for OpenSTA in `tests/two_lane_bus.sh`, which prints a file of lines and exits with a given status |

The netlists come from `tests/fixtures/logic`.
