# CI report

Written by tools/ci_report.tcl from the run of make check at commit a01f9e8 on 8 cores, 2026-12-21. Every figure below comes from that run.

## Sign-off

signoff runs once a corner, side by side. The last line of each run:

    SIGNOFF OPEN gopad-tt_025C_1v80_3v30 (not signed off): 5 passed; open: logic; not applicable: reference, spec, goals
    SIGNOFF OPEN gopad-tt_150C_1v80_3v30 (not signed off): 3 passed; open: logic; not applicable: reference, spec, rebuilt, goals, faults

| corner | check | status | seconds |
|---|---|---|---|
| tt_025C_1v80_3v30 | lock | pass | 0.0 |
| tt_025C_1v80_3v30 | logic | open | 101.4 |
| tt_025C_1v80_3v30 | liberty | pass | 1.2 |
| tt_025C_1v80_3v30 | arcs | pass | 747.2 |
| tt_025C_1v80_3v30 | reference | n/a | 0.5 |
| tt_025C_1v80_3v30 | spec | n/a | 0.0 |
| tt_025C_1v80_3v30 | rebuilt | pass | 0.0 |
| tt_025C_1v80_3v30 | goals | n/a | 0.0 |
| tt_025C_1v80_3v30 | faults | pass | 54.6 |
| tt_150C_1v80_3v30 | lock | pass | 0.0 |
| tt_150C_1v80_3v30 | logic | open | 112.7 |
| tt_150C_1v80_3v30 | liberty | pass | 1.4 |
| tt_150C_1v80_3v30 | arcs | pass | 725.5 |
| tt_150C_1v80_3v30 | reference | n/a | 0.6 |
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
| tt_025C_1v80_3v30/slew/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall/between | 2712.8 | 2755.1 | -1.54% |
| tt_150C_1v80_3v30/delay/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall | 9053.7 | 9070.5 | -0.18% |
| tt_150C_1v80_3v30/slew/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall | 4972.6 | 4971.2 | +0.03% |
| tt_150C_1v80_3v30/delay/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall/between | 8420.9 | 8466.2 | -0.54% |
| tt_150C_1v80_3v30/slew/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall/between | 4539.4 | 4579.5 | -0.88% |

## Netlist

The extracted netlist of each pad as the netlist step wrote it (transistor instances, fingers and capacitors by form; counts of what it removed):

| cell | what | transistors | fingers | count |
|---|---|---|---|---|
| sky130_fd_io__top_gpiov2 | raw | 1799 | 1799 | 18328 |
| sky130_fd_io__top_gpiov2 | unmerged | 1799 | 1799 | 10789 |
| sky130_fd_io__top_gpiov2 | merged | 961 | 1799 | 10789 |
| sky130_fd_io__top_gpiov2 | zero_capacitor |  |  | 7377 |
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
| ANALOG_EN | rise | 42.837 | 33.150 | rise_capacitance | +29.22% |
| ANALOG_EN | fall | 41.646 | 32.418 | fall_capacitance | +28.47% |
| ANALOG_POL | rise | 23.935 | 17.763 | rise_capacitance | +34.75% |
| ANALOG_POL | fall | 23.586 | 17.592 | fall_capacitance | +34.07% |
| ANALOG_SEL | rise | 27.508 | 16.840 | rise_capacitance | +63.35% |
| ANALOG_SEL | fall | 27.148 | 16.681 | fall_capacitance | +62.75% |
| DM[0] | rise | 9.762 | 6.515 | rise_capacitance | +49.84% |
| DM[0] | fall | 9.371 | 6.147 | fall_capacitance | +52.44% |
| DM[1] | rise | 6.245 | 4.835 | rise_capacitance | +29.16% |
| DM[1] | fall | 5.775 | 4.514 | fall_capacitance | +27.93% |
| DM[2] | rise | 7.141 | 6.624 | rise_capacitance | +7.80% |
| DM[2] | fall | 6.798 | 6.255 | fall_capacitance | +8.68% |
| ENABLE_H | rise | 18.907 | 19.112 | rise_capacitance | -1.07% |
| ENABLE_H | fall | 17.518 | 17.265 | fall_capacitance | +1.47% |
| ENABLE_INP_H | rise | 11.755 | 12.603 | rise_capacitance | -6.73% |
| ENABLE_INP_H | fall | 11.570 | 12.006 | fall_capacitance | -3.63% |
| ENABLE_VDDA_H | rise | 39.702 | 33.093 | rise_capacitance | +19.97% |
| ENABLE_VDDA_H | fall | 39.557 | 32.927 | fall_capacitance | +20.14% |
| ENABLE_VDDIO | rise | 63.615 | 52.525 | rise_capacitance | +21.11% |
| ENABLE_VDDIO | fall | 63.140 | 51.413 | fall_capacitance | +22.81% |
| ENABLE_VSWITCH_H | rise | 33.095 | 28.245 | rise_capacitance | +17.17% |
| ENABLE_VSWITCH_H | fall | 33.067 | 28.236 | fall_capacitance | +17.11% |
| HLD_H_N | rise | 6.068 | 5.650 | rise_capacitance | +7.39% |
| HLD_H_N | fall | 6.097 | 5.053 | fall_capacitance | +20.65% |
| HLD_OVR | rise | 7.685 | 7.059 | rise_capacitance | +8.87% |
| HLD_OVR | fall | 7.372 | 6.701 | fall_capacitance | +10.02% |
| IB_MODE_SEL | rise | 5.425 | 5.502 | rise_capacitance | -1.41% |
| IB_MODE_SEL | fall | 5.289 | 5.179 | fall_capacitance | +2.13% |
| INP_DIS | rise | 7.088 | 6.821 | rise_capacitance | +3.91% |
| INP_DIS | fall | 6.737 | 6.458 | fall_capacitance | +4.31% |
| OE_N | rise | 28.956 | 25.205 | rise_capacitance | +14.88% |
| OE_N | fall | 27.179 | 24.019 | fall_capacitance | +13.16% |
| OUT | rise | 43.665 | 37.418 | rise_capacitance | +16.70% |
| OUT | fall | 41.218 | 36.167 | fall_capacitance | +13.97% |
| PAD | rise | 2028.540 | 1117.215 | capacitance (the kit's one value for both edges) | +81.57% |
| PAD | fall | 2019.130 | 1117.215 | capacitance (the kit's one value for both edges) | +80.73% |
| SLOW | rise | 17.731 | 14.241 | rise_capacitance | +24.51% |
| SLOW | fall | 17.197 | 13.990 | fall_capacitance | +22.92% |
| VTRIP_SEL | rise | 7.492 | 6.908 | rise_capacitance | +8.46% |
| VTRIP_SEL | fall | 7.140 | 6.543 | fall_capacitance | +9.12% |
The median abs error of all 40 compared pin capacitances is 17.14%.
Result: pass

## Left out of the Liberty

| cell | corner | part | kit median | limit |
|---|---|---|---|---|

## capacitance_tt_025C_1v80_3v30

The worst Liberty value is SLOW rise: 17.731 fF against 17.788 fF, 0.11 times its bound.
0 of 40 Liberty values miss the bound.
The worst reported value is DM[0] fall held: gate 9.326 fF against direct 9.256 fF, 0.14 times its bound.
0 of 40 reported values miss the bound.
Result: pass

## capacitance_tt_150C_1v80_3v30

The worst Liberty value is SLOW rise: 17.690 fF against 17.603 fF, 0.16 times its bound.
0 of 40 Liberty values miss the bound.
The worst reported value is ANALOG_SEL rise held: gate 27.164 fF against direct 27.017 fF, 0.18 times its bound.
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
| direct | tt_025C_1v80_3v30 | 110.3 | 1.8 |
| timestep | tt_025C_1v80_3v30 | 269.2 | 4.5 |
| merge | tt_025C_1v80_3v30 | 141.0 | 2.4 |
| direct | tt_150C_1v80_3v30 | 106.5 | 1.8 |
| map | tt_150C_1v80_3v30 | 3854.9 | 64.2 |
| unseen | tt_150C_1v80_3v30 | 321.1 | 5.4 |
| ring | tt_150C_1v80_3v30 | 4820.3 | 80.3 |
| delay | tt_025C_1v80_3v30 | 730.8 | 12.2 |
| capacitance | tt_025C_1v80_3v30 | 336.8 | 5.6 |
| delay | tt_150C_1v80_3v30 | 889.5 | 14.8 |
| capacitance | tt_150C_1v80_3v30 | 328.7 | 5.5 |

## Core time

| step | core-seconds | wall seconds |
|---|---|---|
| test | 19.2 | 21.2 |
| liberty | 2387.3 | 399.8 |
| read | 0.2 | 0.2 |
| signoff | 1271.1 | 802.7 |
| build | 9624.2 | 1524.6 |
| accuracy | 1.3 | 1.3 |
| arcs | 0.1 | 0.1 |

make check took 32.5 minutes of wall time against a budget of 45, and used 221.7 core-minutes on 8 cores, 6.8 busy cores on average.
