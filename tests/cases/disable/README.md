# Disable check cases

`disable.sp` is the second deck of `farwire disable-check`, which the bus configuration's `disable` bench runs. It is written apart from the characteriser's `decks/disable.sp` and shares no text with it. The verb fills its `@NAME@` fields: the corner header and the cell's netlist, a DC source on every port that the Liberty names as a pin or pg_pin, one straight ramp on the input that turns the output off (`vedge`, built from the written header's slew thresholds and `slew_derate_from_library`), and `vheld`, which holds the output at mid-swing. ngspice writes the waveforms of the input and of the current through `vheld` with `wrdata`, and measures nothing itself.

| case | what it holds | used by |
|---|---|---|
| `disable.sp` | the deck | the bench, `tests/disable_check.sh`, `DisableCheck.SecondDeckOnABehaviouralBuffer` |
| `short_run.sp` | the deck with a run that ends at 0.1 ns, before the ramp starts at 0.3 ns | `DisableCheck.Verb.Fails.no_measurement` |
| `netlists/fw_ebuf_test.sp` | a behavioural three-state buffer whose current into Z falls linearly with TE_B, to a tenth at 90% of the swing pulling down and at 45% pulling up | `DisableCheck.SecondDeckOnABehaviouralBuffer` |

On `fw_ebuf_test` a 400 ps index value with thresholds at 10% and 90% and a derate of 0.6 is a 300 ps ramp. TE_B passes a 40% input threshold 120 ps in, so the 0 to Z delay works out to 270 - 120 = 150 ps and the 1 to Z delay to 135 - 120 = 15 ps.

`tests/disable_check.sh` runs the verb on the bus library that `make run` wrote (`build/sky130A/ci_bus`), as written at the first and top slews and between every pair of slews, and on copies of its Liberty with one change each (both disable tables of a cell swapped or doubled, every other interior row of the lane's disable tables replaced by the linear value of its neighbours, as a table on half the slews would read there, a value garbled, cell_fall of the lane dropped), and on library folders without the Liberty or the lane's netlist. It stops with a message naming `make run` when that library is not there.
