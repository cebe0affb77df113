# Ring check cases

Written for `tests/check_ring.test` and the droop_sign test of `tests/faults.test`. Every number is made up and comes from no run, apart from the Liberty sample that the cases read (`liberty/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib`). `make_case.tcl` wrote `gpiov2.map` and `clean/`; run it with tclsh to write them again.

| file | what it holds |
|---|---|
| `corners.tcl` | Corners tt_025C_1v80_3v30 and tt_150C_1v80_3v30, grid `small` with the map axes of `gpiov2.map` and the ring of six pads (P1, R1, P2, P3, R2, P4) with its comment line, and grid `cold`, the same ring at tt_025C_1v80_3v30 |
| `gpiov2.map` | A 3 by 3 by 3 map on VDDIO droop -10, 0, 10, VCCD droop -10, 0, 10 and load 5, 12, 30 pF. Each delay is (base + slope × c)(1 + 0.012a)(1 + 0.006b), each transition (base + slope × c)(1 + 0.01a) and buf_4's edge base × (1 + 0.01b), so the map is exact between its points |
| `clean/ring.tsv` | Every row of the four patterns. A driving pad's delay is the map at its averages and PAD load, plus the Liberty sample's delay at its input transition less the delay at the map's own edge, both read bilinearly by `make_case.tcl` itself; the receiving pads' rows have made-up delays |
| `clean/*.supplies` | One supply file a pattern, each arc and edge that switches with its row's averages and every other marked static. P1 and P4 drive OUT with the map's own edge (`-`), P2 and P3 with their own transitions, P3's in the middle of the Liberty's index |
| `clean/runs/single/rails.txt` | P4's VDDIO and VCCD in the single pattern, as ngspice's wrdata writes them: a static level with a dip at each edge, deepest at P4's own rise. The averages of P4's out_pad rise row are this file's average over its window |
| `clean/costs.tsv` | A deck a pattern, the enable pattern split over two |
| `garbled/ring.tsv` | `clean/ring.tsv` with one delay written as `fast` |
| `garbled/single.supplies` | `clean/single.supplies` with one voltage line a column short |
| `garbled/gpiov2.map` | `gpiov2.map` with one delay written as `0x5` |
| `garbled/rails.txt` | `clean/runs/single/rails.txt` with one line a column short |
