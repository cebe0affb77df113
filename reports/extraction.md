# gpiov2 netlist

Every bench, direct run and time-step run of GOPAD, and signoff's own re-simulation, use one netlist of sky130_fd_io__top_gpiov2: the kit's layout extracted by Magic with its wiring capacitance, matched against the kit's schematic by netgen, cleared of islands and with its parallel fingers merged. This report gives what that netlist step did, what the merge costs in accuracy, what each netlist form costs in run time, and how the plain and extracted netlists compare with the kit's Liberty. Every figure comes from the fresh-clone CI run of commit 8db263c (`reports/ci.md`), except the costs and the plain netlist's kit figures, which name their own runs.

## Match against the kit schematic

netgen compares the extracted devices with the kit's schematic subcircuit, using the kit's netgen set-up (`libs.tech/netgen/sky130A_setup.tcl`). The known differences are the table `differences` in `lib/netlist.tcl`.

| kind | applies to | reason | count |
|---|---|---|---|
| metal_resistor_form | the copy of the kit netlist that netgen reads | the kit netlist writes some metal resistors as subcircuit calls with pins 1 and 2, while the kit's netgen set-up knows metal resistors by the pins end_a and end_b, so the copy writes them as resistor lines | 4 lines |
| zero_capacitor | the extracted netlist | Magic writes coupling capacitors of exactly 0 F, and a node held only by them is as floating as an island | 7377 capacitors dropped |
| floating_metal | the extracted netlist | metal pieces with no connection to any device or port only divide charge between their neighbours | 156 nodes removed |
| tapless_well | the extracted netlist | an n-well with no tap only divides charge between its neighbours | 1 node removed |

The match reports `Final result: Circuits match uniquely.` The differences that the first study of the extracted layout had to write into a copy of the schematic (142 metal option-token and `Rshort` resistor sizes and the two ESD clamps at W = 5.57 um against 5.4 um) are not reported by this match. The kit's netgen set-up compares metal resistor sizes with a tolerance of 10, and it reported no property error at all. That study ran `signoff extract`, whose own extraction and match were not read for this report, so the cause of the difference was not traced.

## Islands and ties

Magic ties the substrate and every tapped well to the rail that its taps reach, so the extracted subcircuit has the kit's 39 ports and no substrate port. It keeps the kit's port order. Then the step removes what no device holds.

| what | count | how |
|---|---|---|
| capacitors of exactly 0 F | 7377 of 18328 | dropped first |
| floating metal pieces that reach only capacitors | 156 | star-to-mesh |
| n-wells with no tap (`sky130_fd_io__gpio_opathv2_0/w_n815_25161#`) | 1 | star-to-mesh |
| capacitors that the transform wrote between the islands' neighbours | 41 | added |

One operating point of the merged netlist at tt_025C_1v80_3v30 then ran with no singular node.

## Netlist forms

| form | transistor instances | fingers | capacitors | file |
|---|---|---|---|---|
| plain schematic | 1009 | 1799 | none | `build/netlist/CELL.schematic.sp` |
| extracted, unmerged | 1799 | 1799 | 10789 | `build/netlist/CELL.unmerged.sp` |
| extracted, fingers merged | 961 | 1799 | 10789 | `build/netlist/CELL.sp` |

Magic can merge fingers itself. A side run of `ext2spice merge conservative` on the `.ext` files of a local build, outside GOPAD, gave the same 961 transistor instances, but a merged instance keeps one finger's junction areas and perimeters and multiplies them by M. For the three fingers from DRVHI_H to PU_H_N[3] that is a source area of 3 x 1.325 = 3.975 um2 against the fingers' own total of 1.325 + 0.7 + 0.7 = 2.725 um2. `ext2spice merge aggressive` gave 959 instances. The netlist step therefore merges the fingers itself and averages the areas and perimeters, which keeps each total. Where the fingers are all alike, as in the 18 pull-up fingers on PAD, both merges write the same values.

The replacement of the unbinned ESD clamps (W below 17.495 um, replaced by `sky130_fd_pr__nfet_g5v0d10v5` of the same size) caught both extracted clamps at W = 5.57 um, and the schematic's one clamp definition at W = 5.4 um.

The netlist step took 138 core-seconds and 140 s of wall time there, extraction, match, merge and the operating point included.

## Merged against unmerged

`make check-merge` runs the delay bench at drive 1 (0.24 pF) and 12 pF on the unmerged netlist and compares every delay and transition with the same point of the merged netlist's delay tables. The bound is 0.5%.

| arc | edge | quantity | merged (ns) | unmerged (ns) | error |
|---|---|---|---|---|---|
| out_pad | rise | delay | 5.13493 | 5.13565 | -0.014% |
| out_pad | rise | transition | 1.82037 | 1.82111 | -0.041% |
| out_pad | fall | delay | 5.50279 | 5.50224 | +0.010% |
| out_pad | fall | transition | 2.27161 | 2.27224 | -0.028% |
| oe_pad_enable | rise | delay | 5.22000 | 5.20148 | +0.356% |
| oe_pad_enable | rise | transition | 1.84614 | 1.84715 | -0.055% |
| oe_pad_enable | fall | delay | 5.79554 | 5.79913 | -0.062% |
| oe_pad_enable | fall | transition | 2.27839 | 2.28041 | -0.089% |
| oe_pad_disable | fall | delay | 2.18695 | 2.18688 | +0.003% |
| oe_pad_disable | rise | delay | 2.34531 | 2.34517 | +0.006% |

The worst is the enable delay with PAD rising, 0.36%.

## Costs

`./gopad costs` runs the delay bench at drive 1 and 12 pF on each netlist form, once with one point and once with two points in the deck, all six decks side by side on one machine, so that each sees the same load. The second transient of a deck costs what the first does, so the difference of the two decks is the cost of one transient. The run was made once, on the 8-core machine of this change's session, with the netlists that a local build of this change wrote. The merged netlist costs 1.08 times the plain one a transient and the unmerged 1.75 times. Its set-up is about 13 core-seconds longer, because ngspice reads 10789 capacitors.

| netlist | transistor instances | one point (core-s) | two points (core-s) | one transient (core-s) | set-up (core-s) |
|---|---|---|---|---|---|
| plain schematic | 1009 | 78.5 | 142.3 | 63.8 | 14.6 |
| extracted, unmerged | 1799 | 195.9 | 307.7 | 111.8 | 84.2 |
| extracted, fingers merged | 961 | 96.1 | 164.7 | 68.6 | 27.5 |

## Kit comparison

Each figure is the median absolute error of the delays and slews of one arc class against the kit's Liberty tt_tt_025C_1v80_3v30, read as `lib/check/kit.tcl` reads it.

| arc class | plain schematic netlist | extracted netlist, fingers merged |
|---|---|---|
| out_pad | 23.76% | 7.08% |
| enable | 24.45% | 6.76% |
| disable | 37.84%, left out | 5.96% |
| the corner | 24.24% | 6.76% |

The plain figures come from the fresh-clone CI run of commit da31090 (`reports/ci.md` of that landing), against the specification's 25% for plain netlists, with the disable arc left out. The extracted figures are held to the specification's 10% for netlists with parasitics.

The pin capacitances of the extracted netlist sit above the kit's. The median over the 40 rise and fall values is 17.14%, and PAD measures 1.646 pF rising and 1.663 pF falling against the kit's 1.117 pF. The plain netlist gave PAD 0.44 pF rising and 0.46 pF falling. These figures have no bound.
