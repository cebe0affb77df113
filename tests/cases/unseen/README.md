# Unseen point check cases

Written for `tests/check_unseen.test`. Every number is made up and comes from no run.

| file | what it holds |
|---|---|
| `corners.tcl` | A file of grids in the form of the project's `corners.tcl`, with one grid `small` whose map axes are those of `gpiov2.map` and whose unseen points are u1 and u2 of `direct_pass.tsv` |
| `gpiov2.map` | A 3 by 3 by 3 map on VDDIO droop -10, 0, 10, VCCD droop -10, 0, 10 and load 5, 12, 30 pF, with every delay and transition of OUT to PAD and OE_N to PAD except the disable transitions. Each value is base × (1 + 0.011a + 0.017b + 0.0003ab) + slope × c + 0.0004c², with a base and slope for each column |
| `direct_pass.tsv` | Points u1 (-4, 3, 8 pF) and u2 (6, -7, 20 pF). Each direct value is the map's interpolated value divided by 1 + e/100, so that the map is e% off, for errors e between -2.6% and +4.0% |
| `direct_miss.tsv` | `direct_pass.tsv` with the u2 out_pad fall delay 6% off |
| `no_column.tsv` | `direct_pass.tsv` without the transition_ns column |
| `non_number.tsv` | one delay written as `fast` |
| `repeated.tsv` | the u2 out_pad fall row relabelled rise, so that u2 out_pad rise appears twice |
| `outside.tsv` | u2 at 31 pF, past the load axis |
| `on_grid.tsv` | u2 at a VCCD droop of 0, a grid value |
| `unchecked.tsv` | without the oe_pad_enable fall rows, so two map columns are not checked |
| `disable_transition.tsv` | a disable row with a transition of 0.05 ns |
| `mixed_supplies.tsv` | one u1 row at another VCCD droop |
| `same_point.tsv` | u2 at the supplies and load of u1 |
| `bad_arc.tsv` | an arc named `oe_pad` |
| `header_only.tsv` | the header alone |
