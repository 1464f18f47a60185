# Energy check cases

The libraries here are written for the unit tests of `farwire energy-check` on three-state cells. Each holds `sky130_fd_sc_hd__ebufn_2` with C_Z of 3.1 fF rising and 3.0 fF falling on Z, and a data arc and its internal power from A when `!TE_B`, indexed by C_Z plus 1 and 25 fF outside the cell. The values are made up, and every case but `bus.lib` fails before any deck runs.

| case | what it holds | outcome |
|---|---|---|
| `bus.lib` | the cell as described | C_Z reads 3.1 and 3.0 fF |
| `missing_cz.lib` | Z without any capacitance, which the reader gives as 0 | fails, naming the file, cell and pin |
| `garbled_cz.lib` | Z with rise_capacitance `3.1.7` | fails at line 57 |
| `negative_cz.lib` | Z with fall_capacitance -3 fF | fails, naming the file, cell and pin |
| `no_three_state.lib` | Z without its three_state, which the kit's cell has | fails, naming the file, cell and pin |
| `no_group.lib` | the internal power related to TE_B when `!TE_B` | fails, no data arc or enable group |
| `loads_differ.lib` | fall_power indexed by 4 and 29 fF, which leaves 26 fF outside against 25 fF on the rise index | fails |
| `inside_cz.lib` | rise_power indexed from 3.1 fF, which leaves no load outside the cell | fails |
