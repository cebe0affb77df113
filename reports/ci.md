# CI report

Written by tools/ci_report.tcl from the run of make check at commit 121f261 on 8 cores, 2026-12-22. Every figure below comes from that run.

## Sign-off

signoff runs once a corner, side by side. The last line of each run:

    SIGNOFF OPEN gopad-tt_025C_1v80_3v30 (not signed off): 5 passed; open: logic; not applicable: reference, spec, goals
    SIGNOFF OPEN gopad-tt_150C_1v80_3v30 (not signed off): 3 passed; open: logic; not applicable: reference, spec, rebuilt, goals, faults

| corner | check | status | seconds |
|---|---|---|---|
| tt_025C_1v80_3v30 | lock | pass | 0.0 |
| tt_025C_1v80_3v30 | logic | open | 201.1 |
| tt_025C_1v80_3v30 | liberty | pass | 2.1 |
| tt_025C_1v80_3v30 | arcs | pass | 1575.3 |
| tt_025C_1v80_3v30 | reference | n/a | 0.7 |
| tt_025C_1v80_3v30 | spec | n/a | 0.0 |
| tt_025C_1v80_3v30 | rebuilt | pass | 0.2 |
| tt_025C_1v80_3v30 | goals | n/a | 0.0 |
| tt_025C_1v80_3v30 | faults | pass | 138.3 |
| tt_150C_1v80_3v30 | lock | pass | 0.0 |
| tt_150C_1v80_3v30 | logic | open | 214.8 |
| tt_150C_1v80_3v30 | liberty | pass | 3.6 |
| tt_150C_1v80_3v30 | arcs | pass | 1638.0 |
| tt_150C_1v80_3v30 | reference | n/a | 0.9 |
| tt_150C_1v80_3v30 | spec | n/a | 0.0 |
| tt_150C_1v80_3v30 | rebuilt | n/a | 0.0 |
| tt_150C_1v80_3v30 | goals | n/a | 0.0 |
| tt_150C_1v80_3v30 | faults | n/a | 0.0 |

sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30 is flagged in its Liberty: Model extrapolation: 150 C lies outside -40 to 100 C, the temperatures of the kit's Liberty files of sky130_fd_io__top_gpiov2.

## signoff's arcs check, every judged point

| item | Liberty (ps) | ngspice (ps) | error |
|---|---|---|---|
| tt_025C_1v80_3v30/delay/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall | 7132.3 | 7121.6 | +0.15% |
| tt_025C_1v80_3v30/slew/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall | 3819.3 | 3821.5 | -0.06% |
| tt_025C_1v80_3v30/delay/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall/between | 5855.0 | 5863.9 | -0.15% |
| tt_025C_1v80_3v30/slew/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall/between | 2712.8 | 2755.1 | -1.53% |
| tt_150C_1v80_3v30/delay/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall | 9053.7 | 9070.5 | -0.18% |
| tt_150C_1v80_3v30/slew/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall | 4972.6 | 4971.2 | +0.03% |
| tt_150C_1v80_3v30/delay/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall/between | 8420.9 | 8466.3 | -0.54% |
| tt_150C_1v80_3v30/slew/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall/between | 4539.4 | 4579.6 | -0.88% |

## Netlist

The extracted netlist of each pad as the netlist step wrote it (transistor instances, fingers and capacitors by form; counts of what it removed):

| cell | what | transistors | fingers | count |
|---|---|---|---|---|
| sky130_fd_io__top_gpiov2 | raw | 1799 | 1799 | 18329 |
| sky130_fd_io__top_gpiov2 | unmerged | 1799 | 1799 | 10789 |
| sky130_fd_io__top_gpiov2 | merged | 961 | 1799 | 10789 |
| sky130_fd_io__top_gpiov2 | zero_capacitor |  |  | 7378 |
| sky130_fd_io__top_gpiov2 | floating_metal |  |  | 156 |
| sky130_fd_io__top_gpiov2 | tapless_well |  |  | 1 |
| sky130_fd_io__top_gpiov2 | mesh_capacitor |  |  | 41 |

Devices that the netlist step replaced, as `./gopad report-netlist` prints them:

| device | W (um) | replaced by | reason |
|---|---|---|---|
| sky130_fd_pr__esd_nfet_g5v0d10v5 | below 17.495 | sky130_fd_pr__nfet_g5v0d10v5 | the continuous models bin this device only from W = 17.495 um |

## Kit median (kit_tt_025C_1v80_3v30)

| class | points | median abs error | worst error | worst at | ours | kit |
|---|---|---|---|---|---|---|
| out_pad | 48 | 7.08% | +23.42% | OUT to PAD combinational fall_transition at 0.07358 ns, 30 pF (kit read at 31.11722 pF) | 3.819 ns | 3.094 ns |
| enable | 48 | 6.77% | +23.21% | OE_N to PAD three_state_enable fall_transition at 0.3069 ns, 30 pF (kit read at 31.11722 pF) | 3.832 ns | 3.11 ns |
| disable | 24 | 3.46% | -9.79% | OE_N to PAD three_state_disable cell_fall at 0.0819 ns, 30 pF (kit read at 31.11722 pF) | 2.08 ns | 2.306 ns |
The median abs error of all 120 delays and slews is 6.88%, against the specification's reference_extracted_pct of 10%.
| pin | edge | ours (fF) | kit (fF) | kit attribute | error |
|---|---|---|---|---|---|
| ANALOG_EN | rise | 42.870 | 33.150 | rise_capacitance | +29.32% |
| ANALOG_EN | fall | 41.677 | 32.418 | fall_capacitance | +28.56% |
| ANALOG_POL | rise | 23.903 | 17.763 | rise_capacitance | +34.57% |
| ANALOG_POL | fall | 23.541 | 17.592 | fall_capacitance | +33.82% |
| ANALOG_SEL | rise | 27.511 | 16.840 | rise_capacitance | +63.36% |
| ANALOG_SEL | fall | 27.129 | 16.681 | fall_capacitance | +62.63% |
| DM[0] | rise | 10.127 | 6.515 | rise_capacitance | +55.44% |
| DM[0] | fall | 9.328 | 6.147 | fall_capacitance | +51.75% |
| DM[1] | rise | 6.978 | 4.835 | rise_capacitance | +44.32% |
| DM[1] | fall | 5.726 | 4.514 | fall_capacitance | +26.84% |
| DM[2] | rise | 7.565 | 6.624 | rise_capacitance | +14.20% |
| DM[2] | fall | 6.750 | 6.255 | fall_capacitance | +7.92% |
| ENABLE_H | rise | 18.873 | 19.112 | rise_capacitance | -1.25% |
| ENABLE_H | fall | 17.473 | 17.265 | fall_capacitance | +1.20% |
| ENABLE_INP_H | rise | 11.765 | 12.603 | rise_capacitance | -6.65% |
| ENABLE_INP_H | fall | 11.591 | 12.006 | fall_capacitance | -3.45% |
| ENABLE_VDDA_H | rise | 39.681 | 33.093 | rise_capacitance | +19.91% |
| ENABLE_VDDA_H | fall | 39.508 | 32.927 | fall_capacitance | +19.99% |
| ENABLE_VDDIO | rise | 63.665 | 52.525 | rise_capacitance | +21.21% |
| ENABLE_VDDIO | fall | 63.184 | 51.413 | fall_capacitance | +22.89% |
| ENABLE_VSWITCH_H | rise | 33.066 | 28.245 | rise_capacitance | +17.07% |
| ENABLE_VSWITCH_H | fall | 32.967 | 28.236 | fall_capacitance | +16.76% |
| HLD_H_N | rise | 6.045 | 5.650 | rise_capacitance | +6.99% |
| HLD_H_N | fall | 6.053 | 5.053 | fall_capacitance | +19.79% |
| HLD_OVR | rise | 8.059 | 7.059 | rise_capacitance | +14.16% |
| HLD_OVR | fall | 7.330 | 6.701 | fall_capacitance | +9.38% |
| IB_MODE_SEL | rise | 5.479 | 5.502 | rise_capacitance | -0.43% |
| IB_MODE_SEL | fall | 5.270 | 5.179 | fall_capacitance | +1.76% |
| INP_DIS | rise | 7.515 | 6.821 | rise_capacitance | +10.18% |
| INP_DIS | fall | 6.688 | 6.458 | fall_capacitance | +3.55% |
| OE_N | rise | 29.013 | 25.205 | rise_capacitance | +15.11% |
| OE_N | fall | 27.131 | 24.019 | fall_capacitance | +12.96% |
| OUT | rise | 43.587 | 37.418 | rise_capacitance | +16.49% |
| OUT | fall | 41.302 | 36.167 | fall_capacitance | +14.20% |
| PAD | rise | 2028.540 | 1117.215 | capacitance (the kit's one value for both edges) | +81.57% |
| PAD | fall | 2019.130 | 1117.215 | capacitance (the kit's one value for both edges) | +80.73% |
| SLOW | rise | 17.974 | 14.241 | rise_capacitance | +26.21% |
| SLOW | fall | 17.159 | 13.990 | fall_capacitance | +22.65% |
| VTRIP_SEL | rise | 7.908 | 6.908 | rise_capacitance | +14.48% |
| VTRIP_SEL | fall | 7.094 | 6.543 | fall_capacitance | +8.42% |
The median abs error of all 40 compared pin capacitances is 16.91%.
Result: pass

## Left out of the Liberty

| cell | corner | part | kit median | limit |
|---|---|---|---|---|

## capacitance_step_tt_025C_1v80_3v30

Each Liberty capacitance of build/results/gpiov2/tt_025C_1v80_3v30/capacitance.tsv against the same deck at a largest step fine enough to resolve the pin's settling, in build/results/gpiov2/tt_025C_1v80_3v30/capacitance_step.tsv. The window of each runs from the start of the edge to the pin's own settling, so a step that misses the settling ends it early. The bound is 3% of the fine-step value or 0.5 fF, whichever is larger.
The worst value is INP_DIS fall switching: 6.688 fF at the deck's step against 6.694 fF at the fine step, 0.01 times its bound.
0 of 40 values miss the bound.
Result: pass

## capacitance_step_tt_150C_1v80_3v30

Each Liberty capacitance of build/results/gpiov2/tt_150C_1v80_3v30/capacitance.tsv against the same deck at a largest step fine enough to resolve the pin's settling, in build/results/gpiov2/tt_150C_1v80_3v30/capacitance_step.tsv. The window of each runs from the start of the edge to the pin's own settling, so a step that misses the settling ends it early. The bound is 3% of the fine-step value or 0.5 fF, whichever is larger.
The worst value is DM[1] fall switching: 5.872 fF at the deck's step against 5.891 fF at the fine step, 0.04 times its bound.
0 of 40 values miss the bound.
Result: pass

## capacitance_tt_025C_1v80_3v30

The worst Liberty value is OE_N rise: 29.013 fF against 28.802 fF, 0.24 times its bound.
0 of 40 Liberty values miss the bound.
The worst reported value is OE_N fall held: gate 27.067 fF against direct 26.971 fF, 0.12 times its bound.
0 of 40 reported values miss the bound.
Result: pass

## capacitance_tt_150C_1v80_3v30

The worst Liberty value is OE_N rise: 29.366 fF against 29.176 fF, 0.22 times its bound.
0 of 40 Liberty values miss the bound.
The worst reported value is ANALOG_POL fall held: gate 23.530 fF against direct 23.459 fF, 0.10 times its bound.
0 of 40 reported values miss the bound.
Result: pass

## pad_ac_tt_025C_1v80_3v30

The worst value is PAD rise buffer_on: 2028.540 fF against 1994.331 fF, 0.57 times its bound.
0 of 4 values miss the bound.
Result: pass

## pad_ac_tt_150C_1v80_3v30

The worst value is PAD rise buffer_on: 2041.150 fF against 2013.678 fF, 0.45 times its bound.
0 of 4 values miss the bound.
Result: pass

## three_state_tt_025C_1v80_3v30

0 of 24 edges miss.
Result: pass

## three_state_tt_150C_1v80_3v30

0 of 24 edges miss.
Result: pass

## disable

Worst value: tt_025C_1v80_3v30, OE_N to PAD three_state_disable cell_fall at the between point, error -13.8 ps (-0.60%), 0.12 of its bound.
0 of 16 value(s) miss the bound of 5% or 2 ps.
Result: pass

## timestep_tt_025C_1v80_3v30

0 of 10 values miss.
Result: pass

## merge_tt_025C_1v80_3v30

0 of 10 values miss.
Result: pass

## sta_load_tt_025C_1v80_3v30

0 of 4 values miss.
Result: pass

## sta_load_tt_150C_1v80_3v30

0 of 4 values miss.
Result: pass

## unseen_tt_150C_1v80_3v30

Worst value: point u1, oe_pad_enable rise transition_ns, error +56.52 ps (+1.70%), 0.34 of the allowed 166.01 ps.
Worst delay: point u2, oe_pad_disable rise delay_ns, error +29.93 ps (+1.04%), 0.21 of the allowed 144.13 ps.
Worst transition: point u1, oe_pad_enable rise transition_ns, error +56.52 ps (+1.70%), 0.34 of the allowed 166.01 ps.
The largest error is 1.70%, within the 3% share of the bound that interpolation may take. This share is reported only and does not change the result.
0 of 40 values miss.
Result: pass

## map_timestep_tt_150C_1v80_3v30

0 of 10 values miss.
Result: pass

## map_bench_tt_150C_1v80_3v30

Worst value: point delay_bench, out_pad rise delay_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 33.04 ps.
Worst delay: point delay_bench, out_pad rise delay_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 33.04 ps.
Worst transition: point delay_bench, out_pad rise transition_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 14.70 ps.
0 of 10 values miss.
Result: pass

## arcs

Worst value: tt_025C_1v80_3v30, OE_N to PAD three_state_enable fall_transition at the between point, error -43.6 ps (-1.23%), 0.25 of its bound.
0 of 40 value(s) miss the bound of 5% or 2 ps.
Result: pass

## Delay bench against the edge bench

The characterisation deck's value less the edge bench's at the edge bench's grid point (drive 0.24 pF, 12 pF), in ps and in % of the edge bench, as `make bench-gap` writes it. The edge bench runs one edge a transient from its own operating point.

| corner | arc | edge | quantity | delay bench (ns) | edge bench (ns) | gap (ps) | gap (%) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80_3v30 | out_pad | rise | slew | 0.75912 | 0.75911 | +0.02 | +0.00% |
| tt_025C_1v80_3v30 | out_pad | rise | delay | 5.13493 | 5.14929 | -14.36 | -0.28% |
| tt_025C_1v80_3v30 | out_pad | rise | transition | 1.82037 | 1.82153 | -1.16 | -0.06% |
| tt_025C_1v80_3v30 | out_pad | fall | slew | 0.32233 | 0.32234 | -0.01 | +0.00% |
| tt_025C_1v80_3v30 | out_pad | fall | delay | 5.50279 | 5.51498 | -12.19 | -0.22% |
| tt_025C_1v80_3v30 | out_pad | fall | transition | 2.27161 | 2.26917 | +2.44 | +0.11% |
| tt_025C_1v80_3v30 | oe_pad_enable | rise | slew | 0.30693 | 0.30693 | +0.00 | +0.00% |
| tt_025C_1v80_3v30 | oe_pad_enable | rise | delay | 5.22000 | 5.22000 | +0.00 | +0.00% |
| tt_025C_1v80_3v30 | oe_pad_enable | rise | transition | 1.84614 | 1.84614 | +0.00 | +0.00% |
| tt_025C_1v80_3v30 | oe_pad_enable | fall | slew | 0.30693 | 0.30693 | +0.00 | +0.00% |
| tt_025C_1v80_3v30 | oe_pad_enable | fall | delay | 5.79660 | 5.85188 | -55.28 | -0.94% |
| tt_025C_1v80_3v30 | oe_pad_enable | fall | transition | 2.27861 | 2.28683 | -8.22 | -0.36% |
| tt_025C_1v80_3v30 | oe_pad_disable | rise | slew | 0.71962 | 0.71959 | +0.02 | +0.00% |
| tt_025C_1v80_3v30 | oe_pad_disable | rise | delay | 2.48564 | 2.49005 | -4.41 | -0.18% |
| tt_025C_1v80_3v30 | oe_pad_disable | fall | slew | 0.71961 | 0.71959 | +0.01 | +0.00% |
| tt_025C_1v80_3v30 | oe_pad_disable | fall | delay | 2.28065 | 2.28592 | -5.27 | -0.23% |
| tt_150C_1v80_3v30 | out_pad | rise | slew | 0.68605 | 0.68606 | -0.01 | +0.00% |
| tt_150C_1v80_3v30 | out_pad | rise | delay | 6.70454 | 6.70758 | -3.04 | -0.05% |
| tt_150C_1v80_3v30 | out_pad | rise | transition | 2.93898 | 2.92882 | +10.16 | +0.35% |
| tt_150C_1v80_3v30 | out_pad | fall | slew | 0.38027 | 0.38029 | -0.02 | +0.00% |
| tt_150C_1v80_3v30 | out_pad | fall | delay | 6.84116 | 6.86553 | -24.37 | -0.35% |
| tt_150C_1v80_3v30 | out_pad | fall | transition | 3.05578 | 3.04867 | +7.11 | +0.23% |
| tt_150C_1v80_3v30 | oe_pad_enable | rise | slew | 0.36392 | 0.36392 | +0.00 | +0.00% |
| tt_150C_1v80_3v30 | oe_pad_enable | rise | delay | 6.80308 | 6.80308 | +0.00 | +0.00% |
| tt_150C_1v80_3v30 | oe_pad_enable | rise | transition | 2.97058 | 2.97058 | +0.00 | +0.00% |
| tt_150C_1v80_3v30 | oe_pad_enable | fall | slew | 0.36392 | 0.36392 | +0.00 | +0.00% |
| tt_150C_1v80_3v30 | oe_pad_enable | fall | delay | 7.23856 | 7.28873 | -50.17 | -0.69% |
| tt_150C_1v80_3v30 | oe_pad_enable | fall | transition | 3.06628 | 3.07369 | -7.41 | -0.24% |
| tt_150C_1v80_3v30 | oe_pad_disable | rise | slew | 0.64846 | 0.64846 | +0.00 | +0.00% |
| tt_150C_1v80_3v30 | oe_pad_disable | rise | delay | 3.01236 | 3.01548 | -3.12 | -0.10% |
| tt_150C_1v80_3v30 | oe_pad_disable | fall | slew | 0.64847 | 0.64846 | +0.00 | +0.00% |
| tt_150C_1v80_3v30 | oe_pad_disable | fall | delay | 2.70214 | 2.71383 | -11.69 | -0.43% |

## Build steps

The ngspice decks of make check's two build pools, by step and corner. The first pool runs the delay decks and every capacitance deck, and the second, beside signoff, the rest of the build. The netlist step runs before the first pool.

| step | corner | core-seconds | core-minutes |
|---|---|---|---|
| direct | tt_025C_1v80_3v30 | 281.0 | 4.7 |
| timestep | tt_025C_1v80_3v30 | 615.1 | 10.3 |
| merge | tt_025C_1v80_3v30 | 340.3 | 5.7 |
| capacitance_step | tt_025C_1v80_3v30 | 1042.6 | 17.4 |
| direct | tt_150C_1v80_3v30 | 277.1 | 4.6 |
| capacitance_step | tt_150C_1v80_3v30 | 1056.6 | 17.6 |
| map | tt_150C_1v80_3v30 | 9101.4 | 151.7 |
| unseen | tt_150C_1v80_3v30 | 812.7 | 13.5 |
| ring | tt_150C_1v80_3v30 | 7944.9 | 132.4 |
| delay | tt_025C_1v80_3v30 | 1941.3 | 32.4 |
| capacitance | tt_025C_1v80_3v30 | 1510.1 | 25.2 |
| delay | tt_150C_1v80_3v30 | 2440.0 | 40.7 |
| capacitance | tt_150C_1v80_3v30 | 1560.1 | 26.0 |

## Core time

| step | core-seconds | wall seconds |
|---|---|---|
| test | 48.7 | 51.5 |
| liberty | 7696.6 | 1194.5 |
| read | 0.2 | 0.2 |
| signoff | 2770.1 | 1715.5 |
| build | 21473.9 | 3103.7 |
| accuracy | 2.1 | 2.2 |
| arcs | 0.2 | 0.2 |

make check took 72.5 minutes of wall time against a budget of 45, and used 533.2 core-minutes on 8 cores, 7.3 busy cores on average.

make check was over its 45 minute wall budget.
