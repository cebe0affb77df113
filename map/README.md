# Map samples

These files are the CI build of commit ec61e4b (`./gopad build --grid ci`, the second build of `make check`). The map was collected again from that build's own run folders after the map file gained the pin-transition columns, so it also holds buf_4's own transition at the input pin of each edge (`ARC_EDGE_pin_transition_ns`).

| file | content |
|---|---|
| `sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map` | the output map of gpiov2 at tt_150C_1v80_3v30 on grid `ci`, as `build/map/` holds it |
| `sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.unseen.tsv` | the same build's runs at the unseen points u1 to u4, as `build/results/gpiov2/tt_150C_1v80_3v30/unseen.tsv` holds them |

The unseen check reads these two files for the droop_sign fault, so that a fault copy needs nothing that the second build makes. It passes on them as the sources stand and fails with the fault's patch applied, as `tests/faults.test` shows.
