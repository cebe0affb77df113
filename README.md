# GOPAD

GOPAD characterises the sky130 I/O pads with ngspice and writes the timing models that a timing engineer loads: a Liberty file per pad and corner, a supply-to-delay map and, in later releases, an SDF whose pad delays follow the supply that each pad instance sees. It follows the method of the paper "Full-Circuit SPICE Simulation Based Validation of Dynamic Delay Estimation" (Section II): core-side pins are driven by a real gate, off-path pins sit at their non-controlling values, and every number comes from the project's own ngspice runs.

The first slice characterises sky130_fd_io__top_gpiov2 at tt, 25 C and 150 C, in push-pull mode (DM = 110, SLOW = 0, input buffer enabled), and writes its supply-to-delay map at tt, 150 C. The kit ships Liberty files of this pad from -40 C to 100 C only, so the 150 C Liberty says in its library `comment` that it is model extrapolation. Every bench runs on the kit's layout of the pad, extracted with its wiring capacitance. Parts of the design that are not built yet are listed in `signoff/pending`.

## Set up and run

On a fresh machine, run these from the project's root, as root or with the Debian packages below already installed. `make check` first runs `tools/setup`, which installs the Debian packages it lacks and stops if a tool or the kit is missing. CI runs `.ci/run`, which does the same with an empty HOME.

| command | what it does | what it writes |
|---|---|---|
| `./gopad run` | builds the default sample: netlists, delay and capacitance benches, the capacitance decks again at a fine step, the edge bench's direct runs and the Liberty of gpiov2 at tt_025C_1v80_3v30 and tt_150C_1v80_3v30, the map of gpiov2 at tt_150C_1v80_3v30 with its unseen points, and the pad ring with its supply files | `build/netlist/`, `build/runs/`, `build/results/`, `build/liberty/`, `build/map/`, `build/ring/` |
| `make check` | runs the tests, the build, OpenSTA and Yosys on the written Liberty, the project's accuracy checks, `signoff run signoff/gopad.toml -D corner=CORNER` once for each CI corner and the pending-list check, and prints the core-seconds of every step, then its wall time against the budget of 45 minutes, its core-minutes, the number of cores and the average number of busy cores | `build/report/`, `build/ring/`, `build/signoff/gopad-CORNER/` |

`make check` builds in two parts, because signoff reads only the Liberty and runs its simulations one after another. The first part builds the netlist, the delay decks and every capacitance deck (switching, held, buffer-off, direct and PAD's small-signal deck), and writes the Liberty at both corners. signoff's fault copies run the capacitance check and rebuild OUT's capacitance on what is built when signoff starts, so every capacitance result must exist by then. signoff then runs, one configuration a corner, both side by side, beside the second part. The second part runs the pad ring's decks first, then the edge bench's direct runs, the time-step runs, the merge check's run, the capacitance decks again at a fine step, the map and its unseen points, with one worker a core, because both signoff runs end well before it. `--decks liberty` still builds only the capacitance decks whose values the Liberty holds.

Both commands find the kit in `$PDK_ROOT/$PDK`. When `PDK_ROOT` is unset they use /opt/pdk, and `PDK` defaults to sky130A, as `.ci/run` does. `./gopad` puts both values into its own environment before it starts anything, so Magic, netgen and ngspice find the kit's set-up files with nothing in the environment but `PATH` and `HOME`. Without that, the kit's `sky130A.magicrc` looks for its technology file under `$HOME/.ciel/` and the netlist step stops.

`tclsh tests/all.tcl` runs the unit tests alone and ends with the line `N passed, N failed`. `GOPAD_JOBS` sets the number of ngspice processes that run at once (the default is the number of cores). Each process is single-threaded. Every deck of every pad, corner and step goes into one pool, and a direct capacitance deck waits only for the characterisation run it is made from. The pool starts first the deck with the longest chain of work, its own and that of the decks that wait for it, so a characterisation deck starts ahead of a longer deck that no other deck waits for. `./gopad build --steps a,b` runs only the named steps, and `--steps liberty` alone starts no ngspice. `--corners a,b` narrows the grid's Liberty corners, `--pins OUT` reruns only the switching characterisation deck of the named core pins and keeps every other capacitance row, and `--reuse extraction` makes the netlist step take Magic's netlists and netgen's verdict already in `build/netlist/extract/` instead of extracting again. The time-step and merge runs are one point each, at the grid's first corner. `./gopad costs` runs one and two delay points on each netlist form side by side and writes the per-transient core-seconds to `build/results/gpiov2/tt_025C_1v80_3v30/costs.tsv`.

Every command checks its whole command line before it starts a tool. An unknown, extra, repeated or empty option, a step, corner or pin that the grid and the pad description do not hold, and an option that the chosen steps would ignore (`--pins` without the capacitance step, for example) print the reason and the usage and exit with status 2. A step that fails exits with status 1.

Every number that GOPAD reads, from a result table, a map, a measure file, a Liberty file, the limits file or the command line, goes through one reader (`lib/read.tcl`). It takes plain decimal text only, so NaN, Inf, hexadecimal and padded fields fail, `010` reads as ten, and a value that overflows to infinity or a non-zero value that underflows to zero fails. Its table reader refuses a file cut inside its last line, a row of the wrong length, a repeated row and a missing column, and names the file, line and column. `tclsh tools/probe_inputs.tcl` runs every check and reader on a copy of a finished build with one input spoiled at a time, and counts clear errors, unclear errors and silent passes.

## Tools

| tool | use |
|---|---|
| tclsh 8.6 and tcllib | GOPAD itself and its tests (tcltest) |
| ngspice 45 | every bench and direct run, with the KLU solver |
| Magic and netgen | extract the pad's layout and match it against the kit's schematic (`lib/netlist.tcl`, `lib/netlist/extract.tcl`) |
| OpenSTA (`sta`) | reads every written Liberty with no warning (`sta/read_all.tcl`) |
| Yosys | maps a small design that instantiates the pad (`synth/map.ys`) |
| signoff | the project's sign-off, see below |
| sky130A in `$PDK_ROOT` | kit layout (`.mag`) and SPICE of the pads, SPICE of sky130_fd_sc_hd, device models, Magic and netgen set-up, kit Liberty header and LEF |
| make, patch, gnuplot | the test command, fault copies and the plots of the map and capacitance reports (Debian packages tcl, tcllib, make, patch, gnuplot-nox) |

### signoff

`signoff run signoff/gopad.toml -D corner=CORNER` re-simulates the written Liberty of one corner against ngspice and judges it by the limits in `signoff/gopad.limits.toml`, which is a locked copy of the specification's limits. `signoff/gopad.toml` includes the limits and the part of its corner, `signoff/gopad-CORNER.toml`, and names its run `gopad-CORNER`, so each run writes `build/signoff/gopad-CORNER/`. The 25 C part holds the deliberate test bugs (`[[fault]]`) and the committed Liberty samples (`[[rebuilt]]`), so each runs once. `make signoff` starts one run for each corner of `SIGNOFF_CORNERS`, side by side, prints each run's last line and fails when one is neither PASS nor OPEN. Only a last line `SIGNOFF PASS` means the models are signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason, and no release is cut while that list holds a row.

## Netlist

Every bench, direct run and time-step run, and signoff's own re-simulation, use one netlist of the pad, `build/netlist/CELL.sp`. `lib/netlist.tcl` writes it in four steps.

1. Magic extracts the kit's layout (`libs.ref/sky130_fd_io/mag`, with the kit's `sky130A.magicrc`) with capacitance to substrate and between nets, through `lib/netlist/extract.tcl`. Resistance is not extracted, because Magic's `extresist` crashes on PAD's metal-4 resistor.
2. netgen compares the extracted devices with the kit's schematic, using the kit's netgen set-up. The known differences between the two are a table in `lib/netlist.tcl`, each with its reason, and the step fails unless netgen reports a unique match with no property error.
3. Capacitors of exactly 0 F are dropped. Nodes that reach only capacitors (floating metal and one n-well with no tap) are removed by the star-to-mesh transform, which keeps the charge that each shares with its neighbours. A node of any other kind that reaches only capacitors stops the step. The substrate and the tapped wells are tied as the layout's taps tie them, which Magic's extraction already does, and the subcircuit keeps the kit's port order. Then one operating point runs, and a singular matrix at any node stops the step with the node's name.
4. Parallel fingers of the same model, W and L between the same nodes become one instance with `m`, with junction areas and perimeters averaged so that the totals stay. Every capacitor stays. The unmerged netlist (`CELL.unmerged.sp`) is kept for `make check-merge`, which compares one delay point of each within 0.5%.

The kit's continuous models have no bin for `sky130_fd_pr__esd_nfet_g5v0d10v5` below W = 17.495 um. The netlist step replaces every such device by `sky130_fd_pr__nfet_g5v0d10v5` of the same size, with a comment line above it (`./gopad report-netlist` prints the rule). They are gate-grounded clamps that stay off in every bench. The plain schematic netlist is still written (`CELL.schematic.sp`), for the netlist report only.

## Benches

| bench | deck | what it measures |
|---|---|---|
| delay | `decks/delay.sp` | OUT to PAD (both edges), OE_N to PAD three-state enable (both levels) and disable (both levels), at 3 pin transitions and 4 loads (5, 12, 20 and 30 pF); one deck per load loops over the drive settings with `alter` |
| capacitance | `decks/capacitance.sp` | rise and fall capacitance of every input pin with its first stage switching and held, and of PAD with the driver disabled and the input buffer on and off |
| capacitance, PAD small-signal | `decks/pad_ac.sp` | PAD's small-signal capacitance at 1, 10 and 100 MHz, at 34 DC biases across the swing, input buffer on and off |
| edge (direct runs) | `decks/edge.sp` | every arc and edge, one edge a transient from its own operating point, at the grid point (0.24 pF drive, 12 pF) and at a point in the last interval of both axes (0.37 pF, 25 pF) |

OUT and OE_N are driven by sky130_fd_sc_hd__buf_4, powered from the pad's own VCCD node, with a capacitor between the gate and the pin that sets the pin transition. buf_4 pulls up about 2.5 times slower than it pulls down, so the rising pin transitions of the CI grid (0, 0.24 and 0.50 pF) reach about 1.4 ns and the falling ones only about 0.6 ns (the delay tables of the CI run of 1266285 give the exact values). A falling OUT or OE_N edge slower than that lies outside the tables. The largest capacitor keeps the rising transition inside the kit's last index point of 1.5 ns, which the kit check will not read beyond.

Delay is measured at 50% of each pin's own rail and transition between 20% and 80%, as the kit's Liberty header of the pad states. One transient of the delay bench holds six PAD edges, two pulls and a precharge in turn, so PAD must have settled before each of them. The bench reads PAD before every edge and before each pull comes on, and stops the run unless PAD lies within 1% of VDDIO of its rail there, and moved less than 0.5% of VDDIO in the last 0.5 ns before each disable edge. PAD settles more slowly when hot, so each corner in `corners.tcl` gives two stretch factors: the first spreads every spacing between edges, and the second the two spacings that end in a disable edge and the lead of their pulls. tt_025C_1v80_3v30 takes 1.0 and 1.3, and tt_150C_1v80_3v30 1.5 and 2.0. The gates of the output driver's segments settle far more slowly than PAD (a tail of tens of nanoseconds at 150 C that does not depend on the load), and a disable's delay depends on the driver's rail current before its edge. Each corner therefore also gives a least spacing before a disable edge (`settle_ns`): 100 ns at 25 C and 175 ns at 150 C, the least of the values tried with which the delay bench's disable delays agreed with the edge bench's within 0.5% at 5, 12 and 30 pF. Before each disable edge the bench also compares the driver's rail current and PAD's drop from its rail with their values at the operating point of the same state (found with an `op` in the same deck), and stops the run when either lies more than 1.5% away. The map and the unseen points use the same bench and the same checks. The enable to PAD low comes 8.5 ns after the first disable edge, so its tables hold the enable of a pad disabled a moment before. A pad disabled long enough for leakage to settle the off transistor stacks of its pre-drivers enables more slowly, by 0.94% at 25 C and 0.69% at 150 C against the edge bench at 12 pF in the CI run of 1266285 (design review B30). A three-state disable is measured with the header's 1 kohm pull to the opposite rail, from the OE_N crossing until the driver's rail current has fallen to 10% of its value before the edge. That current falls within a few tenths of a nanosecond, so the delay deck holds a source with a corner every 10 ps around each disable edge; the time step check compares one point with a deck run at a 10 ps step throughout.

Pin capacitance is the charge into the pin, from the start of the edge until the pin has settled within 1% of its final value, divided by the swing. A core pin reaches 99% of its rail, dips below it when its first stage switches about 60 ps later, and settles a few tenths of a nanosecond after its edge began. The deck's 100 ps step steps over that dip and ends the window early, so every capacitance deck of the core pins (switching, held and direct) holds a time grid with a corner every 20 ps for 0.8 ns after each edge, and a run stops when a window ends less than 0.1 ns before its grid does. Each capacitance deck keeps only the vectors that its measures and its waveform file read, because the core deck at a largest step of 5 ps grew past 3 GB with every node kept. In the fresh-clone make check of 121f261, on a machine that ran the delay decks 2.7 times slower than the run of a01f9e8, the capacitance decks of the first build took 1510 core-seconds at 25 C and 1560 at 150 C, and the fine-step decks of the second build 1043 and 1057, of which the core deck took 1151 and 1156 s of wall time. That make check took 72.5 minutes of wall time against the budget of 45 (`reports/ci.md`). The charge is read from a charge meter in the deck (a current-controlled current source into a 1 pF capacitor), because the `integ` measure on the deck's 100 ps step did not read a plain capacitor exactly. The direct run drives each pin from an ideal source that replays the shape and transition of the characterisation run's edge, and integrates over the same window. A straight ramp of the same 20-80% transition is not used, because a buf_4 edge ends in a slower tail than a ramp and the pad's first stage takes Miller charge during that tail (design review B4). The Liberty holds each core pin's capacitance with its first stage free to switch. The held case clamps the output nets of the first stage that the pin drives, found from the netlist as every diffusion terminal, other than a rail, of every device whose gate is on the pin's net (`lib/stage.tcl`). Both diffusion terminals are taken, because Magic writes drain and source in either order. ngspice cannot tie a source to a node inside a subcircuit, so the held decks instantiate `build/netlist/CELL.held.sp`, the same netlist with those nets appended to its ports. Each net is clamped through a switch that closes only over its pin's two edges, to a source set by `alter` to the net's operating-point value. The Miller part is the switching value less the held value (`build/results/PAD/CORNER/miller.tsv`), and `build/netlist/CELL.first_stage.tsv` lists each pin's nets. PAD is measured with OE_N = 1, once with the input buffer on and once with INP_DIS = 1. The Liberty keeps the buffer-on value, because a three-state or bidirectional pin has its capacitance measured with the driver off. Part of PAD's capacitance sits behind the resistance of its wiring and ESD, so a fast edge leaves it out. PAD is therefore ramped with the delay tables' own OUT to PAD transition of the same edge at the middle drive and load (read from the corner's delay results, so the PAD deck waits for the 12 pF delay deck), and its window ends at the last time the charge lay 0.1% of the edge's charge short of its final value. The run stops if the charge still moved by more than that over the last 1 ns of its slot. PAD is also measured a second way, as the small-signal capacitance at 10 MHz averaged over 34 DC biases from 0 to VDDIO (`decks/pad_ac.sp`, written to `pad_ac.tsv`), and `lib/check/pad_ac.tcl` holds the Liberty's PAD value and the buffer-off value to that average within 3% or 0.5 fF. The step stops if the 10 MHz and 1 MHz averages differ by more than 0.5%, because the average must come from the flat part of the frequency response. Every case has its own direct run. `tclsh tools/capacitance_report.tcl reports/capacitance.md` writes the capacitance report and its histogram plot from what `make check` leaves in `build/`.

Every deck integrates with Gear's method, as signoff's own decks do, because the replayed edges of the direct capacitance run and the dense time corners around the disable edges stalled the trapezoidal step.

## Supply-to-delay map

The map gives the delay and transition of OUT to PAD (rise and fall) and of OE_N to PAD (enable and disable, at both PAD levels) over three axes: the VDDIO droop, the VCCD droop and the external PAD load. Droop is (nominal - V) / nominal in percent, so a negative droop is an overvoltage. CI builds the map of gpiov2 at tt_150C_1v80_3v30, with SLOW = 0.

| axis | `ci` grid | `full` grid |
|---|---|---|
| VDDIO droop (%) | -10, 0, 10 | -10, -5, 0, 5, 10, 15, 20 |
| VCCD droop (%) | -10, 0, 10 | -10, -5, 0, 5, 10 |
| PAD load (pF) | 5, 9, 12, 20, 30 | 1, 3, 6, 12, 25, 50, 100 |
| corners | tt_150C_1v80_3v30 | tt_n40C, tt_025C, tt_125C and tt_150C, all at 1v80_3v30 |

The `ci` load axis holds 9 and 20 pF besides the plan's 5, 12 and 30 pF. With three loads the unseen points found the PAD transitions off the straight line between loads by more than the 3% share of the 5% bound that interpolation may take (design review B11). With five loads the worst unseen value in the CI run of a01f9e8 was 1.70% (`reports/map.md`). `corners.tcl` lists the four unseen points of each grid, which lie on no grid value of any axis. `./gopad build --grid full` builds the full map at the four temperatures. It runs for several hours on 8 cores and is never part of CI.

A map point is one transient of `decks/map.sp` that carries all six output edges, measured as the delay bench measures them. buf_4 drives OUT and OE_N with its own edge and no added capacitor, so the map has no slew axis (the Liberty tables hold the slew dependence at nominal supply). The gate and its input both come from the pad's drooped VCCD node. VDDIO_Q moves with VDDIO and VCCHIB with VCCD, while VDDA and VSWITCH stay at 3.3 V. Every threshold follows the drooped rail of its pin, so a PAD edge crosses at half of the drooped VDDIO. A map deck holds the three VCCD points of one load and one VDDIO droop and sets each point's supplies with `alter`, so its set-up is paid once.

The map file is `build/map/CELL__CORNER.map`, a TSV file with one header line and one line a point. The header names the axes (`vddio_droop_pct`, `vccd_droop_pct`, `load_pf`) and then the values (`out_pad_rise_delay_ns`, `out_pad_rise_transition_ns` and so on; a disable has a delay only, because its transition is Liberty's scalar zero). Points run with the load fastest, then VCCD, then VDDIO. `lib/map.tcl` reads the file back and fails on a missing or repeated point, a missing column, a non-number or an axis that does not increase, naming the line. Its lookup is multilinear in the three axes. A lookup outside the grid fails with the axis and the value, and a value on a grid edge is inside to a relative tolerance of 1e-9, so 3.63 V (a droop of -10.000000000000004%) reads the -10% edge.

PAD to IN and PAD to IN_H are not in the map yet, because their arcs are not built (`signoff/pending`).

`tclsh tools/map_report.tcl reports/map.md` writes the map report and its plot from what `make check` leaves in `build/`.

## Pad ring

The ring is the map's own test. Six gpiov2 instances sit at tt_150C_1v80_3v30 along a VDDIO rail and a VCCD rail, each rail a chain of 0.1 ohm segments from its supply with a DC sink at the far end (385 mA on VDDIO, 180 mA on VCCD), so every pad sits at its own static voltage. VDDIO_Q follows the local VDDIO node and VCCHIB the local VCCD node, while VDDA and VSWITCH stay at 3.3 V. Each pad's VDDIO and VSSIO pins are fed through zero-volt sources that read its own rail current. The driving pads P1 to P4 each have their own buf_4 on OUT and on OE_N, powered from the local VCCD node, and their own board load. The receiving pads R1 and R2 sit on the board nets of P2 and P4 with OE_N = 1 and the input buffer on; each IN drives one buf_4 from the pad's VCCHIB node and each IN_H drives 5 fF. P3's OUT and OE_N carry a 0.3 pF capacitor, which puts its input transitions near the middle of the Liberty's index_1, so that the slew term is taken inside the tables. `corners.tcl` describes the ring under the `ci` grid.

| pad | position | role | board load | static VDDIO droop | static VCCD droop |
|---|---|---|---|---|---|
| P1 | 1 | drives | 7 pF | 1.17% | 1% |
| R1 | 2 | receives on P2's net | | 2.33% | 2% |
| P2 | 3 | drives | 8 pF | 3.5% | 3% |
| P3 | 4 | drives through 0.3 pF on OUT and OE_N | 16 pF | 4.67% | 4% |
| R2 | 5 | receives on P4's net | | 5.83% | 5% |
| P4 | 6 | drives | 22 pF | 7% | 6% |

The static droops are those of the operating point of the ring's decks in the CI run of a01f9e8 (`reports/ring.md`), which the chains set: each segment carries its rail's whole sink current, and the pads' own static currents move a node by less than a millivolt. A pad on a shared net sees the other pad's PAD as part of its load, so P2's and P4's external load is their board load plus R1's or R2's PAD capacitance from the Liberty (2.038 pF at 150 C in the Liberty of the CI build), and each receiving pad's load is its net's board load plus the driving pad's.

`./gopad build --steps ring` simulates the whole ring in one deck a pattern, with the enable pattern split over two decks of two switching pads each, and the five decks run side by side, each started ahead of every other deck of its pool. A ring deck holds about 3.7 GB of memory, so the pool runs at most four of them at once (design review B34):

| pattern | edges |
|---|---|
| single | each driving pad's OUT rising and then falling, one pad at a time |
| together | all four OUT rising at once, then all four falling |
| staggered | the four OUT 1.5 ns apart (about half of PAD's transition near 12 pF), both edges |
| enable (P1 and P2 in one deck, P3 and P4 in another) | each driving pad's OE_N edges as the delay bench makes them: the enable to PAD high from the 1 kohm pull-down, the disable from high under that pull 175 ns later, OUT low and the precharge while disabled, the enable to low 8.5 ns after the disable, and the disable from low under the pull-up 175 ns later |

The decks are made before the Liberty is written, so their spacings count each other pad on a net as 2.5 pF, above the Liberty's 2.038 pF. A grid without a ring (`full`) leaves the ring step out.

In the enable pattern each pad follows the delay bench's spacings and pulls at its own load, so its enables and disables are measured as the map measures them. The pads are interleaved: each later pad starts at the first time at which every one of its edges lies at least the longer of the two pads' OUT spacings from every edge of the pads before it. Before every edge the deck reads PAD and stops unless it lies within 1% of the pad's VDDIO of its rail, and before every disable it demands that PAD moved less than 0.5% over the last 0.5 ns and that the driver's rail current carries at least half the pull's. Whether the driver had settled before a disable is left to the bench's own spacing, which every pad keeps, and to the ring check itself, where an unsettled driver shows as a short disable (design review B28, B39).

For each pad, pattern and edge the deck measures the arc's delay, the 20-80% transition at its input pin, and the averages of VDDIO and VCCD at the pad's own rail pins over the window from the input crossing to the output crossing. Thresholds are taken against each pad's own rails at the operating point at the start of the transient. For the receiving pads it measures PAD to IN, PAD to IN_H and the board path from the driving pad's OUT crossing to the receiving pad's IN crossing. Each deck saves only the nodes that its measures read. The single pattern also writes the rail waveforms of P4 (`rails.txt` in its run folder), against which the ring check recomputes one window average.

The step writes `build/ring/ring.tsv` (one row a pattern, pad, arc and edge), one supply file a pattern (`build/ring/PATTERN.supplies`), `build/ring/ring.v` (the six pads on their board nets) and `build/ring/costs.tsv`. It stops, naming the pad and pin, when a driving pad's measured input transition lies outside the Liberty's index_1. A supply file holds a voltage line for every arc and edge of every pad. An arc that switches in the pattern takes its window averages, and one that does not takes the pad's static averages over the first 4 ns of the same transient and is marked `# static`. Pin lines give each OUT and OE_N edge's transition (`-` for buf_4's own edge, P3's measured value otherwise) and each PAD edge's transition and external load. A PAD transition is the output map's transition of the pad that drives the net, at that pad's own averages and load, so every delay that the check predicts comes from the models and the averages alone.

The supply file's pin lines carry an edge column that the plan's format did not have (design review B32):

| line | columns |
|---|---|
| voltage | `v`, instance, cell, arc (`out_pad`, `oe_pad`, `pad_in`, `pad_in_h` or `*`), edge (`rise`, `fall`, `enable_rise`, `enable_fall`, `disable_rise`, `disable_fall` or `*`), VDDIO in V, VCCD in V |
| pin | `p`, instance, pin (`OUT`, `OE_N` or `PAD`), the pin's own edge (`rise`, `fall` or `*`), 20-80% transition in ns or `-`, external PAD load in pF (PAD lines only) |

`lib/supplies.tcl` reads and writes the format and refuses a missing column, a non-number, an unknown cell, pin, arc or edge, a repeated line, an arc or edge that no line covers and a PAD line without a load.

`make check-ring` (`lib/check/ring.tcl`) predicts each driving pad's OUT to PAD rise and fall and OE_N enable and disable delay in every pattern from the map at the pad's own averages and its external load, plus the slew term: the Liberty table of the same corner at the pin's transition and load, less the table at the map's own buf_4 edge at the same droop and load. The term is exactly zero for a pin given as `-`. The map holds that edge at every point (`ARC_EDGE_pin_transition_ns`). The map's edge at nominal supply is the edge of the tables' first index_1 point measured again in another deck, so a map edge within 1e-4 of an index end is read at that end. The check fails when any prediction misses the ring's delay by more than 5% or 2 ps, whichever is larger, when a PAD load of the supply files is not the board load plus the Liberty's PAD capacitance of the other pads on the net, and when the window average that it recomputes from `rails.txt` differs from the deck's by more than 1% of the droop. It reports Pearson's coefficient (Equation 1 of the paper) of the map's predictions and of the static predictions at nominal supply against the ring, and a histogram of the error per arc class as a table and a gnuplot plot (`build/report/ring.md` and `ring_errors.png`). A set of delays that does not vary has no coefficient and fails the check. The receiving pads' rows are read and not compared, because their input map is not built yet.

A delay whose slew term would read the Liberty's table at a map edge outside index_1 is listed as not predicted and fails the check, while every other delay is still judged. This happens at a VCCD overvoltage, where buf_4's own edge is faster than the first index_1 point, until that point is driven by sky130_fd_sc_hd__buf_8 (`signoff/pending`).

In the CI run of a01f9e8 (`reports/ring.md`) every one of the 40 compared delays lay within the bound, and the errors stayed small against the ring's own droops:

| arc class | compared | worst error | where |
|---|---|---|---|
| OUT to PAD | 24 | +0.82% (+54.5 ps) | P2, together, fall |
| OE_N enable | 8 | +0.54% (+35.4 ps) | P2, rise |
| OE_N disable | 8 | +1.63% (+49.0 ps) | P1, from PAD low |

Pearson's coefficient over those delays was 0.9999 for the map at each pad's averages and 0.9984 for the map at nominal supply (the static prediction). The ring's five decks cost 4820 core-seconds in that run:

| deck | wall (s) | core-s |
|---|---|---|
| single | 946.2 | 782.4 |
| together | 665.8 | 663.7 |
| staggered | 858.2 | 700.9 |
| enable, P1 and P2 | 1491.9 | 1320.9 |
| enable, P3 and P4 | 1522.4 | 1352.4 |

In the same run `make check` took 32.5 minutes of wall time and 221.7 core-minutes on 8 cores. Its second build took 1524.6 s, and the two signoff runs, side by side beside it, 802.7 s.

`tclsh tools/ring_report.tcl reports/ring.md` copies the ring check's report and its plot from what `make check` leaves in `build/report/`, with the run named under its title.

`make check-ring-fault` copies `lib/`, applies `tests/faults/droop_sign.patch`, which reverses the sign of both droops where the map is read, and runs the copy's ring check on the ring's own results. It passes only when that check fails on delay values with no map lookup leaving the grid. In the CI run of a01f9e8, 16 of the 30 delays that it predicted missed (P4's OUT fall in the single pattern by -10.98%, for example), and signoff's faults check reported the unseen check caught at u1 with an out_pad rise delay of -6.97%. P3's delays are then not predicted, because its slew term is taken at the reversed droop, a VCCD overvoltage, and the tool lists them as a known miss (design review B40).

## Results and checks

| check | bound | code |
|---|---|---|
| Liberty delay and slew against fresh ngspice runs | 5% or 2 ps | `signoff run`, check arcs |
| arcs and edges that signoff notes as not simulated, or that none of its items judges at that corner with a pass, against the edge bench | 5% or 2 ps, at the grid point and the point in the last interval, each arc, edge and corner | `lib/check/arcs.tcl` |
| pin capacitance against direct runs, the Liberty's values and the held and buffer-off cases at both corners, every pin of the pad description | 3% or 0.5 fF | `lib/check/capacitance.tcl` |
| PAD's capacitance, Liberty value and buffer off, against its small-signal average over the swing | 3% or 0.5 fF | `lib/check/pad_ac.tcl` |
| median of delays and slews against the kit's Liberty, per arc class and per corner | 10%, the specification's bound for extracted netlists | `lib/check/kit.tcl` |
| pin capacitance against the kit's Liberty | reported, no bound | `lib/check/kit.tcl` |
| the merged netlist against the unmerged one, every delay and transition of one point | 0.5% | `lib/check/timestep.tcl --against unmerged` (`make check-merge`) |
| PAD follows the pull once the driver lets go, after every disable edge | half the move of the pull and the external load alone | `lib/check/three_state.tcl` |
| the disable tables of the full Liberty, written before any part is left out, against direct runs | 5% or 2 ps | `lib/check/arcs.tcl` (`make check-disable`) |
| each Liberty capacitance, every core pin and PAD at both corners, against the same deck at a largest step of 5 ps (`make check-capacitance-step`) | 3% or 0.5 fF | `lib/check/capacitance_step.tcl` |
| one delay point with the characterisation step against a 10 ps step | 1% | `lib/check/timestep.tcl` |
| OpenSTA's OUT to PAD delay and transition at a characterised point, read with the port load less PAD's own capacitance | 0.5% | `lib/check/sta_load.tcl` |
| every map delay and transition at 4 points that no grid value holds, against their own transients (`make check-unseen`) | 5% or 2 ps | `lib/check/unseen.tcl` |
| one map point with the map's step against a 10 ps step (`make check-map-timestep`) | 1% | `lib/check/timestep.tcl --against map` |
| every driving pad's output delay in every pattern of the pad ring, from the map at the pad's own averages, load and slew term, against the ring (`make check-ring`) | 5% or 2 ps | `lib/check/ring.tcl` |
| the same check with the droop sign reversed in a copy of `lib/` (`make check-ring-fault`) | must fail on delay values | `tools/ring_fault.tcl` |
| the map file at its nominal point against the delay bench's deck of drive 0 at the same load (`make check-map-bench`); both decks are the same circuit, so this checks the map file's writing and lookup, not the bench | 0.5% | `lib/check/unseen.tcl --against delay_bench` |
| `signoff/pending`: no row waives an accuracy gate, a `tool:` row's stand-in is a make target that `make check` runs, and every part of the design that is not built has its row | none may miss | `lib/check/pending.tcl` (`make check-pending`) |

signoff's arcs check judges only the arcs that its input sequences show. With the short `vectors` sequence of `signoff/gopad.toml` its items cover the falling OUT to PAD edge; `lib/check/arcs.tcl` compares every other edge of the written Liberty with the edge bench. An item counts only from its own corner's run, and only when its delay and slew passed at both points; any other edge, the falling OUT edge of a corner that signoff did not pass included, is compared with the edge bench instead.

Each check knows the rows it must see from the grid (`--grid ci`) and the pad description (`--pad gpiov2`): every core pin and PAD for capacitance, every arc, edge and corner for the arcs, time-step, merge and three-state checks, and every point and unseen point of the map. A missing, repeated or unknown row fails the check and is named.

The three-state release check stands in for signoff's own judgement of PAD in its high-impedance state, which signoff makes through a pull too weak for the pad's own capacitance (see `signoff/pending`).

The load index of every PAD table is the external load that the bench placed on PAD, which is also the load that signoff places when it simulates a table again. PAD's own capacitance (2.029 pF rising and 2.019 pF falling at 25 C in the Liberty of the CI run of 1266285) is not in the index. OpenSTA adds the capacitance of every pin on a net to its load, the driving pad's own included, so in OpenSTA you must give `set_load` the board load less PAD's capacitance. With the whole board load OpenSTA reads the tables about 2 pF heavy, 9.8% on the fall transition at 12 pF at 25 C in that run (`signoff/pending` keeps this open). `lib/check/sta_load.tcl` reads the Liberty in OpenSTA with 12 pF less PAD's capacitance of each edge on the port and checks that it returns the ngspice delay and transition of that point, and reports what the whole 12 pF gives. The kit's own index includes the kit's PAD capacitance, so `lib/check/kit.tcl` reads the kit's tables at our load plus 1.117 pF. An arc class whose median misses the kit bound is left out of the written Liberty, and `signoff/pending` lists it with its measured error.

## Committed Liberty samples

`liberty/` holds the Liberty files of a CI build, one per corner, each with a first comment line that names its generator and run. signoff's `rebuilt` check compares them with the files just built, within 1% or 0.5 ps, so a change that moves a Liberty figure must come with new samples. Copy them from `build/liberty/` after a `make check` of the change and write the comment line again. The fault `out_gate_length` (`tests/faults/out_gate_length.patch`) doubles the gate length of the pfet of the first inverter that OUT drives, reruns the netlist step on the extraction already built, OUT's capacitance deck and the Liberty step with one job, and must fail `rebuilt`. In the fresh-clone CI run of e818a04, signoff's `faults` check caught it by `rebuilt` with OUT's rise capacitance at 0.0469381 pF against the sample's 0.0436651 pF (+7.5%) and its fall capacitance at 0.0436548 against 0.0412178 pF (+5.9%). The fault `index_2_first_interval` makes every table lookup take index_2's first interval and must fail the interpolation cases of `tests/table.test`.

`reports/ci.md` holds the figures of a CI run; `tclsh tools/ci_report.tcl reports/ci.md` writes it from what `make check` leaves in `build/report` and `build/signoff/gopad-CORNER`. `doc/design_review.rst` follows every finding of the design review.
