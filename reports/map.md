# Supply-to-delay map

Written by tools/map_report.tcl from the run of make check at commit b9fedbd on 8 cores, 2026-12-21. Every figure below comes from that run.

The map holds the delay and transition of OUT to PAD and of OE_N to PAD (enable and disable, at both PAD levels) of sky130_fd_io__top_gpiov2 at tt_150C_1v80_3v30, with SLOW = 0. Each point is one transient with buf_4 driving OUT and OE_N on its own edge from the drooped VCCD node. VDDIO_Q moves with VDDIO and VCCHIB with VCCD. Droop is (nominal - V) / nominal, so a negative droop is an overvoltage.

## Grid

| axis | values | nominal |
|---|---|---|
| VDDIO droop (%) | -10, 0, 10 | 3.3 V |
| VCCD droop (%) | -10, 0, 10 | 1.8 V |
| PAD load (pF) | 5, 9, 12, 20, 30 | external to PAD |

The map file `build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map` has 45 points and the columns `out_pad_rise_delay_ns`, `out_pad_rise_transition_ns`, `out_pad_fall_delay_ns`, `out_pad_fall_transition_ns`, `oe_pad_enable_rise_delay_ns`, `oe_pad_enable_rise_transition_ns`, `oe_pad_enable_fall_delay_ns`, `oe_pad_enable_fall_transition_ns`, `oe_pad_disable_rise_delay_ns`, `oe_pad_disable_fall_delay_ns`.

## Cost

Each grid deck holds the VCCD points of one load and VDDIO droop, so its set-up is paid once for three points. The core-seconds a point below share that set-up out. Each unseen point is a deck of its own. Every deck ran in the build's one pool, up to one a core beside the Liberty's decks, so its time includes that load on the machine.

| run | kind | points | load (pF) | core-s | core-s a point |
|---|---|---|---|---|---|
| map_5pF_vddio-10 | grid | 3 | 5 | 228.7 | 76.2 |
| map_5pF_vddio0 | grid | 3 | 5 | 221.9 | 74.0 |
| map_5pF_vddio10 | grid | 3 | 5 | 206.7 | 68.9 |
| map_9pF_vddio-10 | grid | 3 | 9 | 220.8 | 73.6 |
| map_9pF_vddio0 | grid | 3 | 9 | 233.4 | 77.8 |
| map_9pF_vddio10 | grid | 3 | 9 | 240.4 | 80.1 |
| map_12pF_vddio-10 | grid | 3 | 12 | 236.9 | 79.0 |
| map_12pF_vddio0 | grid | 3 | 12 | 231.8 | 77.2 |
| map_12pF_vddio10 | grid | 3 | 12 | 241.4 | 80.5 |
| map_20pF_vddio-10 | grid | 3 | 20 | 305.9 | 102.0 |
| map_20pF_vddio0 | grid | 3 | 20 | 303.2 | 101.1 |
| map_20pF_vddio10 | grid | 3 | 20 | 295.4 | 98.5 |
| map_30pF_vddio-10 | grid | 3 | 30 | 304.4 | 101.5 |
| map_30pF_vddio0 | grid | 3 | 30 | 303.4 | 101.1 |
| map_30pF_vddio10 | grid | 3 | 30 | 312.9 | 104.3 |
| map_timestep_10ps | timestep | 1 | 12 | 176.1 | 176.1 |
| map_delay_bench | delay_bench | 1 | 12 | 75.5 | 75.5 |

A map point cost 86.4 core-seconds on average over the 45 grid points, set-up included. The map and unseen steps took 4476 of the build pool's 6398 core-seconds (70%).
The whole of make check took 32.6 minutes of wall time and 123.9 core-minutes on 8 cores, so the map and unseen steps were 60% of its core-minutes.

## Delay against VDDIO droop

OUT to PAD delay at nominal VCCD, from the map file. The figure `map_delay.png` is drawn by gnuplot from the same values.

| load (pF) | VDDIO droop (%) | rise delay (ns) | fall delay (ns) | enable rise (ns) | enable fall (ns) |
|---|---|---|---|---|---|
| 5 | -10 | 5.3542 | 5.2172 | 5.3987 | 5.5893 |
| 5 | 0 | 5.6549 | 5.6425 | 5.7141 | 6.0197 |
| 5 | 10 | 6.1079 | 6.2417 | 6.2018 | 6.7335 |
| 9 | -10 | 5.9439 | 5.8263 | 5.9875 | 6.2053 |
| 9 | 0 | 6.2458 | 6.2751 | 6.3038 | 6.6591 |
| 9 | 10 | 6.7247 | 6.9207 | 6.8215 | 7.3426 |
| 12 | -10 | 6.3010 | 6.2357 | 6.3448 | 6.6213 |
| 12 | 0 | 6.5987 | 6.7046 | 6.6591 | 7.0942 |
| 12 | 10 | 7.0992 | 7.3797 | 7.1914 | 7.8077 |
| 20 | -10 | 7.2305 | 7.2311 | 7.2627 | 7.6344 |
| 20 | 0 | 7.4891 | 7.7605 | 7.5440 | 8.1667 |
| 20 | 10 | 7.9784 | 8.5208 | 8.0645 | 8.9660 |
| 30 | -10 | 8.4083 | 8.2845 | 8.4305 | 8.7076 |
| 30 | 0 | 8.6235 | 8.8896 | 8.6669 | 9.3113 |
| 30 | 10 | 9.0578 | 9.7763 | 9.1356 | 10.2388 |

![OUT to PAD delay against VDDIO droop](map_delay.png)

## Unseen points

Each unseen point is its own transient at supplies and a load that no grid value holds, and `lib/check/unseen.tcl` compares every delay and transition of the map with it.

Each delay and transition of build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map, looked up at the points of build/results/gpiov2/tt_150C_1v80_3v30/unseen.tsv, against the run of the same point. A value passes within 5% of the run's value or 2 ps, whichever is larger.

| point | VDDIO droop (%) | VCCD droop (%) | load (pF) | arc | edge | quantity | map (ns) | direct (ns) | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | 6.5 | 4 | 15 | out_pad | rise | delay_ns | 7.27361 | 7.24602 | +27.59 | +0.38% | pass |
| u1 | 6.5 | 4 | 15 | out_pad | rise | transition_ns | 3.38812 | 3.30498 | +83.14 | +2.52% | pass |
| u1 | 6.5 | 4 | 15 | out_pad | fall | delay_ns | 7.56954 | 7.54595 | +23.59 | +0.31% | pass |
| u1 | 6.5 | 4 | 15 | out_pad | fall | transition_ns | 3.64666 | 3.68539 | -38.73 | -1.05% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | rise | delay_ns | 7.34539 | 7.31574 | +29.65 | +0.41% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | rise | transition_ns | 3.37678 | 3.32026 | +56.52 | +1.70% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | fall | delay_ns | 7.98992 | 7.96974 | +20.18 | +0.25% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | fall | transition_ns | 3.94417 | 3.97232 | -28.15 | -0.71% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_disable | fall | delay_ns | 2.47980 | 2.46659 | +13.21 | +0.54% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_disable | rise | delay_ns | 2.71992 | 2.69382 | +26.10 | +0.97% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | rise | delay_ns | 5.95692 | 5.95844 | -1.52 | -0.03% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | rise | transition_ns | 2.64216 | 2.59895 | +43.21 | +1.66% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | fall | delay_ns | 5.87919 | 5.86378 | +15.41 | +0.26% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | fall | transition_ns | 2.35859 | 2.34678 | +11.81 | +0.50% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | rise | delay_ns | 5.99447 | 5.99637 | -1.90 | -0.03% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | rise | transition_ns | 2.64962 | 2.63034 | +19.28 | +0.73% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | fall | delay_ns | 6.25629 | 6.23667 | +19.62 | +0.31% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | fall | transition_ns | 2.50082 | 2.47226 | +28.56 | +1.16% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_disable | fall | delay_ns | 2.32508 | 2.30689 | +18.19 | +0.79% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_disable | rise | delay_ns | 2.54457 | 2.52870 | +15.87 | +0.63% | pass |
| u3 | 3 | -7 | 22 | out_pad | rise | delay_ns | 7.84938 | 7.81592 | +33.46 | +0.43% | pass |
| u3 | 3 | -7 | 22 | out_pad | rise | transition_ns | 4.38462 | 4.36797 | +16.65 | +0.38% | pass |
| u3 | 3 | -7 | 22 | out_pad | fall | delay_ns | 8.21365 | 8.20374 | +9.91 | +0.12% | pass |
| u3 | 3 | -7 | 22 | out_pad | fall | transition_ns | 4.41491 | 4.42771 | -12.80 | -0.29% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | rise | delay_ns | 7.91694 | 7.87125 | +45.69 | +0.58% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | rise | transition_ns | 4.38556 | 4.36731 | +18.25 | +0.42% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | fall | delay_ns | 8.63604 | 8.62091 | +15.13 | +0.18% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | fall | transition_ns | 4.46361 | 4.43013 | +33.48 | +0.76% | pass |
| u3 | 3 | -7 | 22 | oe_pad_disable | fall | delay_ns | 2.32986 | 2.32027 | +9.59 | +0.41% | pass |
| u3 | 3 | -7 | 22 | oe_pad_disable | rise | delay_ns | 2.67347 | 2.67570 | -2.23 | -0.08% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | rise | delay_ns | 6.19462 | 6.17839 | +16.23 | +0.26% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | rise | transition_ns | 2.72288 | 2.70777 | +15.11 | +0.56% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | fall | delay_ns | 6.18440 | 6.16449 | +19.91 | +0.32% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | fall | transition_ns | 2.61651 | 2.61007 | +6.44 | +0.25% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | rise | delay_ns | 6.24986 | 6.23226 | +17.60 | +0.28% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | rise | transition_ns | 2.74761 | 2.73216 | +15.45 | +0.57% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | fall | delay_ns | 6.56846 | 6.54190 | +26.56 | +0.41% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | fall | transition_ns | 2.77162 | 2.72704 | +44.58 | +1.63% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_disable | fall | delay_ns | 2.27772 | 2.27046 | +7.26 | +0.32% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_disable | rise | delay_ns | 2.49213 | 2.48216 | +9.97 | +0.40% | pass |

Worst value: point u1, out_pad rise transition_ns, error +83.14 ps (+2.52%), 0.50 of the allowed 165.25 ps.
Worst delay: point u1, oe_pad_disable rise delay_ns, error +26.10 ps (+0.97%), 0.19 of the allowed 134.69 ps.
Worst transition: point u1, out_pad rise transition_ns, error +83.14 ps (+2.52%), 0.50 of the allowed 165.25 ps.

The largest error is 2.52%, within the 3% share of the bound that interpolation may take. This share is reported only and does not change the result.

0 of 40 values miss.

Result: pass

## Time step

One map point again with a 10 ps step, by `lib/check/timestep.tcl --against map`.

Each delay and transition of build/results/gpiov2/tt_150C_1v80_3v30/map_timestep.tsv against the same point of build/results/gpiov2/tt_150C_1v80_3v30/map.tsv; the bound is 1.0%.

| arc | edge | quantity | characterisation (ns) | 10 ps step (ns) | error | result |
|---|---|---|---|---|---|---|
| out_pad | rise | delay_ns | 6.59871 | 6.57923 | +0.296% | pass |
| out_pad | rise | transition_ns | 2.95072 | 2.94627 | +0.151% | pass |
| out_pad | fall | delay_ns | 6.70456 | 6.68499 | +0.293% | pass |
| out_pad | fall | transition_ns | 3.06227 | 3.05928 | +0.098% | pass |
| oe_pad_enable | rise | delay_ns | 6.65913 | 6.63851 | +0.311% | pass |
| oe_pad_enable | rise | transition_ns | 2.97008 | 2.96754 | +0.086% | pass |
| oe_pad_enable | fall | delay_ns | 7.09417 | 7.06289 | +0.443% | pass |
| oe_pad_enable | fall | transition_ns | 3.21363 | 3.19381 | +0.621% | pass |
| oe_pad_disable | fall | delay_ns | 2.32500 | 2.32581 | -0.035% | pass |
| oe_pad_disable | rise | delay_ns | 2.54436 | 2.54639 | -0.080% | pass |

0 of 10 values miss.

Result: pass

## Second bench

The map file at its nominal point against the delay bench at the same load, whose pins buf_4 drives straight from a PWL source, by `lib/check/unseen.tcl --against delay_bench`.

Each delay and transition of build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map, looked up at the points of build/results/gpiov2/tt_150C_1v80_3v30/map_delay_bench.tsv, against the run of the same point. A value passes within 0.5% of the run's value or 0 ps, whichever is larger.

| point | VDDIO droop (%) | VCCD droop (%) | load (pF) | arc | edge | quantity | map (ns) | direct (ns) | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| delay_bench | 0 | 0 | 12 | out_pad | rise | delay_ns | 6.59871 | 6.59871 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | out_pad | rise | transition_ns | 2.95072 | 2.95072 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | out_pad | fall | delay_ns | 6.70456 | 6.70456 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | out_pad | fall | transition_ns | 3.06227 | 3.06227 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | rise | delay_ns | 6.65913 | 6.65913 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | rise | transition_ns | 2.97008 | 2.97008 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | fall | delay_ns | 7.09417 | 7.09417 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | fall | transition_ns | 3.21363 | 3.21363 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_disable | fall | delay_ns | 2.32500 | 2.32500 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_disable | rise | delay_ns | 2.54436 | 2.54436 | +0.00 | +0.00% | pass |

Worst value: point delay_bench, out_pad rise delay_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 32.99 ps.
Worst delay: point delay_bench, out_pad rise delay_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 32.99 ps.
Worst transition: point delay_bench, out_pad rise transition_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 14.75 ps.

0 of 10 values miss.

Result: pass
