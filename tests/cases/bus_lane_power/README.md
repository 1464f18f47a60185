# Bus lane power cases

`bus_lane.lib` holds one made-up fw_ebufn_2_serp2880 in picoseconds and femtofarads, so that a unit slip in `sta/bus_lane_power.tcl` shows. Z carries 250 fF, and with 20 fF outside the tables of A to Z are read off the grid on both axes at the bench's 200 ps slew. The groups of TE_B on Z carry large energies, so that any weight OpenSTA gave them would show in the total. `test_lane_power.cpp` works out both totals by hand.

| file | what it holds |
|---|---|
| `bus_lane.lib` | the lane with internal, hidden and leakage power |
| `no_hidden.lib` | the same library without the internal_power group of A (hidden power while TE_B is 1) |
| `no_leakage.lib` | the same library without cell_leakage_power and its leakage_power groups |
| `top.v` | the netlist that `scripts/bench-bus-lane-power` writes |
| `fw_ebufn_2_serp2880.v` | a Verilog model of the lane, from which the bench takes its pins |

The lane's netlist comes from `tests/fixtures/logic`. `tests/bus_lane_power.sh` builds a library folder from these files for each case.
