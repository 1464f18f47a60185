# Capacitance check cases

The libraries here are written for `farwire cap-check` and its unit tests. `fw_tri` is a three-state cell of plain capacitors (2 fF on A, 3 fF on TE_B, 5 fF on Z), so the AC deck reads those values exactly, and `fw_tri_serp0960` drives 960 um of the met1 line of `tests/cases/wire/met1.toml` (857.14 ohm and 81.370176 fF in 10 segments).

| case | what it holds | outcome |
|---|---|---|
| `good` | `fw_plain` (no three-state output), `fw_tri` and `fw_tri_serp0960` | output 5.1% (Z fall of `fw_tri`), input 4.9% (A rise of `fw_tri`), lane 1.5871% (fall) |
| `plain` | `fw_plain` alone | fails, no three-state cell |
| `missing_cap.lib` | Z of `fw_tri` without a capacitance | fails at line 43 |
| `garbled_cap.lib` | Z of `fw_tri` with rise_capacitance `5.0.1` | fails at line 48 |
| `no_driver.lib` | the lane `fw_tri_comb0960` without its driver | fails at line 34 |

The written lane values are 86.37 fF rising and 88 fF falling. By hand the line and the driver's written C_Z give 86.370176 fF and 86.625176 fF, so the fall is 1.5871% off.
