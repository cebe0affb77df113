# Map test cases

Written for `tests/map.test`. Every number is made up and comes from no run.

| file | what it holds |
|---|---|
| `grid.map` | A 3 by 3 by 3 map on VDDIO droop -10, 0, 10, VCCD droop -10, 0, 10 and load 5, 12, 30 pF. The delay is 1 + (a+10)²/100 + (b+10)²/50 + c²/100 + abc/1000 and the transition 0.5 + 0.013a + 0.021b + 0.031c + 0.0001abc, for VDDIO droop a, VCCD droop b and load c |
| `small.map` | A good 2 by 2 by 2 map with one value column, the source of the garbled files below |
| `pin_transition.map` | A 3 by 3 by 3 map on the axes of `grid.map` with the delay and buf_4's own transition of OUT rising. The delay is 5 + 0.01a + 0.02b + 0.1c and the transition 0.30 + 0.01b, so buf_4's edge is 0.2 ns at -10% VCCD droop and 0.4 ns at 10% |
| `single_load.map` | A good map whose load axis holds 12 pF alone |
| `missing_point.map` | `small.map` without the point at -10, 10, 30 |
| `missing_last.map` | `small.map` without its last point |
| `repeated_point.map` | `small.map` with line 5 a copy of line 4 |
| `missing_column.map` | `small.map` without the VCCD column |
| `axis_order.map` | `small.map` with the VDDIO and VCCD columns swapped |
| `bad_column.map` | `small.map` with a value column whose name does not end in `_ns` |
| `repeated_column.map` | `small.map` with its value column written twice |
| `non_number.map` | `small.map` with the word `fast` for one value |
| `not_increasing.map` | `small.map` with 30 pF ahead of 5 pF in every block |
| `vccd_order.map` | `small.map` with the VCCD 10% block ahead of the -10% block at VDDIO -10% |
| `field_count.map` | `small.map` with one line short of its value |
| `empty.map` | nothing |
| `header_only.map` | the header of `small.map` alone |
