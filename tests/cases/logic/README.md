# Logic check cases

The Liberty files hold the sky130A three-state driver sky130_fd_sc_hd__ebufn_2 and its lane fw_ebufn_2_serp2880 with pins and functions only. `bus.lib` writes them as the kit does (`three_state : "TE_B"`), `bus_inverted.lib` with the sense inverted (`!TE_B`), `bus_plain.lib` the kit cell with no three_state at all, and `garbled.lib` is `bus.lib` with the colon of one function missing (line 59). `inverter.lib` holds sky130_fd_sc_hd__inv_2, and `inverter_buffer.lib` the same cell written as a buffer.

The Verilog models are named after their cells, except for three of the kit cell's that a test copies in under its name: `ebufn_2_sense.v` floats while TE_B is low, `ebufn_2_function.v` drives the inverse of A, and `ebufn_2_garbled.v` lacks a semicolon, so Icarus refuses it.

`no_op.sp` and `no_op.lib` make a cell whose output node has no DC solution, because a behavioural current reverses at mid-supply. The netlists of the kit cells come from `tests/fixtures/logic/`.
