# Lane power cases

`lane.lib` holds one made-up inverter lane, fw_invw4_serp1000, in picoseconds and femtofarads, so that a unit slip in `sta/lane_power.tcl` shows. Its energy tables have corners that all differ, and the test reads them in their last interval, off the grid on both axes; `test_lane_power.cpp` works out the total by hand. `no_power.lib` is the same library without its internal_power and leakage groups, and `mux.lib` holds a cell of three inputs that the lane-power deck refuses. `lane.v` instantiates the lane as `top` with ports `in` and `out`, as `scripts/bench-lane-power` writes it.

`report_good.txt` is OpenSTA 3.1's `report_power -instances` for `lane.lib` at 10 ns, 350 ps and 65 fF. The other reports are that one edited: a unit of mW, a NaN, a stray line and no instance row. `garbled_model/` is a library folder whose Verilog model has two inputs.
