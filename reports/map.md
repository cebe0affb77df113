# Supply-to-delay map

Written by tools/map_report.tcl from the run of make check at commit 143fa41 on 8 cores, 2026-12-21. Every figure below comes from that run.

The map holds the delay and transition of OUT to PAD and of OE_N to PAD (enable and disable, at both PAD levels) of sky130_fd_io__top_gpiov2 at tt_150C_1v80_3v30, with SLOW = 0. Each point is one transient with buf_4 driving OUT and OE_N on its own edge from the drooped VCCD node. VDDIO_Q moves with VDDIO and VCCHIB with VCCD. Droop is (nominal - V) / nominal, so a negative droop is an overvoltage.

## Grid

| axis | values | nominal |
|---|---|---|
| VDDIO droop (%) | -10, 0, 10 | 3.3 V |
| VCCD droop (%) | -10, 0, 10 | 1.8 V |
| PAD load (pF) | 5, 9, 12, 20, 30 | external to PAD |

The map file `build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map` has 45 points and the columns `out_pad_rise_delay_ns`, `out_pad_rise_transition_ns`, `out_pad_fall_delay_ns`, `out_pad_fall_transition_ns`, `oe_pad_enable_rise_delay_ns`, `oe_pad_enable_rise_transition_ns`, `oe_pad_enable_fall_delay_ns`, `oe_pad_enable_fall_transition_ns`, `oe_pad_disable_rise_delay_ns`, `oe_pad_disable_fall_delay_ns`.

## Cost

Each grid deck holds the VCCD points of one load and VDDIO droop, so its set-up is paid once for three points. The core-seconds a point below share that set-up out. Each unseen point is a deck of its own. In make check every map deck runs in the second build pool, one fewer at a time than the machine has cores, beside signoff and the rest of that pool, so its time includes that load on the machine.

| run | kind | points | load (pF) | core-s | core-s a point |
|---|---|---|---|---|---|
| map_5pF_vddio-10 | grid | 3 | 5 | 222.0 | 74.0 |
| map_5pF_vddio0 | grid | 3 | 5 | 232.2 | 77.4 |
| map_5pF_vddio10 | grid | 3 | 5 | 201.6 | 67.2 |
| map_9pF_vddio-10 | grid | 3 | 9 | 231.6 | 77.2 |
| map_9pF_vddio0 | grid | 3 | 9 | 231.0 | 77.0 |
| map_9pF_vddio10 | grid | 3 | 9 | 230.6 | 76.9 |
| map_12pF_vddio-10 | grid | 3 | 12 | 229.6 | 76.5 |
| map_12pF_vddio0 | grid | 3 | 12 | 236.1 | 78.7 |
| map_12pF_vddio10 | grid | 3 | 12 | 236.4 | 78.8 |
| map_20pF_vddio-10 | grid | 3 | 20 | 235.6 | 78.5 |
| map_20pF_vddio0 | grid | 3 | 20 | 241.9 | 80.6 |
| map_20pF_vddio10 | grid | 3 | 20 | 233.9 | 78.0 |
| map_30pF_vddio-10 | grid | 3 | 30 | 249.8 | 83.3 |
| map_30pF_vddio0 | grid | 3 | 30 | 251.3 | 83.8 |
| map_30pF_vddio10 | grid | 3 | 30 | 246.6 | 82.2 |
| map_timestep_10ps | timestep | 1 | 12 | 186.6 | 186.6 |
| map_delay_bench | delay_bench | 1 | 12 | 92.1 | 92.1 |

A map point cost 78.0 core-seconds on average over the 45 grid points, set-up included. The map and unseen steps took 4155 of the build pools' 7803 core-seconds (53%).
The whole of make check took 26.2 minutes of wall time and 168.4 core-minutes on 8 cores, so the map and unseen steps were 41% of its core-minutes.

## Delay against VDDIO droop

OUT to PAD delay at nominal VCCD, from the map file. The figure `map_delay.png` is drawn by gnuplot from the same values.

| load (pF) | VDDIO droop (%) | rise delay (ns) | fall delay (ns) | enable rise (ns) | enable fall (ns) |
|---|---|---|---|---|---|
| 5 | -10 | 5.3591 | 5.2236 | 5.3987 | 5.5925 |
| 5 | 0 | 5.6626 | 5.6462 | 5.7141 | 6.0210 |
| 5 | 10 | 6.1246 | 6.2510 | 6.2018 | 6.6609 |
| 9 | -10 | 5.9493 | 5.8337 | 5.9875 | 6.2062 |
| 9 | 0 | 6.2482 | 6.2832 | 6.3038 | 6.6598 |
| 9 | 10 | 6.7393 | 6.9318 | 6.8215 | 7.3433 |
| 12 | -10 | 6.3069 | 6.2476 | 6.3448 | 6.6216 |
| 12 | 0 | 6.6071 | 6.7175 | 6.6591 | 7.0947 |
| 12 | 10 | 7.1090 | 7.3962 | 7.1914 | 7.8083 |
| 20 | -10 | 7.2342 | 7.2563 | 7.2627 | 7.6531 |
| 20 | 0 | 7.4969 | 7.7881 | 7.5440 | 8.1703 |
| 20 | 10 | 7.9844 | 8.5534 | 8.0645 | 8.9665 |
| 30 | -10 | 8.4090 | 8.3214 | 8.4305 | 8.7523 |
| 30 | 0 | 8.6280 | 8.9300 | 8.6669 | 9.3836 |
| 30 | 10 | 9.0646 | 9.8236 | 9.1356 | 10.2575 |

![OUT to PAD delay against VDDIO droop](map_delay.png)

## Unseen points

Each unseen point is its own transient at supplies and a load that no grid value holds, and `lib/check/unseen.tcl` compares every delay and transition of the map with it.

Each delay and transition of build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map, looked up at the points of build/results/gpiov2/tt_150C_1v80_3v30/unseen.tsv, against the run of the same point. A value passes within 5% of the run's value or 2 ps, whichever is larger.

| point | VDDIO droop (%) | VCCD droop (%) | load (pF) | arc | edge | quantity | map (ns) | direct (ns) | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | 6.5 | 4 | 15 | out_pad | rise | delay_ns | 7.28148 | 7.25029 | +31.19 | +0.43% | pass |
| u1 | 6.5 | 4 | 15 | out_pad | rise | transition_ns | 3.34942 | 3.29669 | +52.73 | +1.60% | pass |
| u1 | 6.5 | 4 | 15 | out_pad | fall | delay_ns | 7.59055 | 7.56639 | +24.16 | +0.32% | pass |
| u1 | 6.5 | 4 | 15 | out_pad | fall | transition_ns | 3.63715 | 3.67663 | -39.48 | -1.07% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | rise | delay_ns | 7.34539 | 7.31574 | +29.65 | +0.41% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | rise | transition_ns | 3.37678 | 3.32026 | +56.52 | +1.70% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | fall | delay_ns | 7.99086 | 7.97031 | +20.55 | +0.26% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | fall | transition_ns | 3.64748 | 3.68596 | -38.48 | -1.04% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_disable | fall | delay_ns | 2.54951 | 2.53043 | +19.08 | +0.75% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_disable | rise | delay_ns | 2.99330 | 2.97611 | +17.19 | +0.58% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | rise | delay_ns | 5.96079 | 5.96047 | +0.32 | +0.01% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | rise | transition_ns | 2.60168 | 2.57733 | +24.35 | +0.94% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | fall | delay_ns | 5.88590 | 5.87004 | +15.86 | +0.27% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | fall | transition_ns | 2.35434 | 2.34253 | +11.81 | +0.50% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | rise | delay_ns | 5.99447 | 5.99637 | -1.90 | -0.03% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | rise | transition_ns | 2.64962 | 2.63034 | +19.28 | +0.73% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | fall | delay_ns | 6.25747 | 6.23831 | +19.16 | +0.31% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | fall | transition_ns | 2.37559 | 2.36078 | +14.81 | +0.63% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_disable | fall | delay_ns | 2.39460 | 2.37001 | +24.59 | +1.04% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_disable | rise | delay_ns | 2.75905 | 2.73700 | +22.05 | +0.81% | pass |
| u3 | 3 | -7 | 22 | out_pad | rise | delay_ns | 7.85352 | 7.82054 | +32.98 | +0.42% | pass |
| u3 | 3 | -7 | 22 | out_pad | rise | transition_ns | 4.38118 | 4.36486 | +16.32 | +0.37% | pass |
| u3 | 3 | -7 | 22 | out_pad | fall | delay_ns | 8.24536 | 8.23575 | +9.61 | +0.12% | pass |
| u3 | 3 | -7 | 22 | out_pad | fall | transition_ns | 4.40020 | 4.41373 | -13.53 | -0.31% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | rise | delay_ns | 7.91694 | 7.87125 | +45.69 | +0.58% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | rise | transition_ns | 4.38556 | 4.36731 | +18.25 | +0.42% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | fall | delay_ns | 8.64930 | 8.62389 | +25.41 | +0.29% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | fall | transition_ns | 4.41574 | 4.42572 | -9.98 | -0.23% | pass |
| u3 | 3 | -7 | 22 | oe_pad_disable | fall | delay_ns | 2.38845 | 2.37755 | +10.90 | +0.46% | pass |
| u3 | 3 | -7 | 22 | oe_pad_disable | rise | delay_ns | 2.85862 | 2.85406 | +4.56 | +0.16% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | rise | delay_ns | 6.19827 | 6.18058 | +17.69 | +0.29% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | rise | transition_ns | 2.70389 | 2.68908 | +14.81 | +0.55% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | fall | delay_ns | 6.19331 | 6.17327 | +20.04 | +0.32% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | fall | transition_ns | 2.61139 | 2.60502 | +6.37 | +0.24% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | rise | delay_ns | 6.24986 | 6.23226 | +17.60 | +0.28% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | rise | transition_ns | 2.74761 | 2.73216 | +15.45 | +0.57% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | fall | delay_ns | 6.56918 | 6.54256 | +26.62 | +0.41% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | fall | transition_ns | 2.62688 | 2.61833 | +8.55 | +0.33% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_disable | fall | delay_ns | 2.33749 | 2.32798 | +9.51 | +0.41% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_disable | rise | delay_ns | 2.72417 | 2.71764 | +6.53 | +0.24% | pass |

Worst value: point u1, oe_pad_enable rise transition_ns, error +56.52 ps (+1.70%), 0.34 of the allowed 166.01 ps.
Worst delay: point u2, oe_pad_disable fall delay_ns, error +24.59 ps (+1.04%), 0.21 of the allowed 118.50 ps.
Worst transition: point u1, oe_pad_enable rise transition_ns, error +56.52 ps (+1.70%), 0.34 of the allowed 166.01 ps.

The largest error is 1.70%, within the 3% share of the bound that interpolation may take. This share is reported only and does not change the result.

0 of 40 values miss.

Result: pass

## Time step

One map point again with a 10 ps step, by `lib/check/timestep.tcl --against map`.

Each delay and transition of build/results/gpiov2/tt_150C_1v80_3v30/map_timestep.tsv against the same point of build/results/gpiov2/tt_150C_1v80_3v30/map.tsv; the bound is 1.0%.

| arc | edge | quantity | characterisation (ns) | 10 ps step (ns) | error | result |
|---|---|---|---|---|---|---|
| out_pad | rise | delay_ns | 6.60707 | 6.58173 | +0.385% | pass |
| out_pad | rise | transition_ns | 2.93953 | 2.93439 | +0.175% | pass |
| out_pad | fall | delay_ns | 6.71751 | 6.69814 | +0.289% | pass |
| out_pad | fall | transition_ns | 3.05576 | 3.05282 | +0.096% | pass |
| oe_pad_enable | rise | delay_ns | 6.65913 | 6.63851 | +0.311% | pass |
| oe_pad_enable | rise | transition_ns | 2.97008 | 2.96754 | +0.086% | pass |
| oe_pad_enable | fall | delay_ns | 7.09472 | 7.06338 | +0.444% | pass |
| oe_pad_enable | fall | transition_ns | 3.06575 | 3.06271 | +0.099% | pass |
| oe_pad_disable | fall | delay_ns | 2.38268 | 2.38257 | +0.005% | pass |
| oe_pad_disable | rise | delay_ns | 2.80438 | 2.80447 | -0.003% | pass |

0 of 10 values miss.

Result: pass

## Second bench

The map file at its nominal point against the delay bench at the same load, whose pins buf_4 drives straight from a PWL source, by `lib/check/unseen.tcl --against delay_bench`.

Each delay and transition of build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map, looked up at the points of build/results/gpiov2/tt_150C_1v80_3v30/map_delay_bench.tsv, against the run of the same point. A value passes within 0.5% of the run's value or 0 ps, whichever is larger.

| point | VDDIO droop (%) | VCCD droop (%) | load (pF) | arc | edge | quantity | map (ns) | direct (ns) | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| delay_bench | 0 | 0 | 12 | out_pad | rise | delay_ns | 6.60707 | 6.60707 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | out_pad | rise | transition_ns | 2.93953 | 2.93953 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | out_pad | fall | delay_ns | 6.71751 | 6.71751 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | out_pad | fall | transition_ns | 3.05576 | 3.05576 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | rise | delay_ns | 6.65913 | 6.65913 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | rise | transition_ns | 2.97008 | 2.97008 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | fall | delay_ns | 7.09472 | 7.09472 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | fall | transition_ns | 3.06575 | 3.06575 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_disable | fall | delay_ns | 2.38268 | 2.38268 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_disable | rise | delay_ns | 2.80438 | 2.80438 | +0.00 | +0.00% | pass |

Worst value: point delay_bench, out_pad rise delay_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 33.04 ps.
Worst delay: point delay_bench, out_pad rise delay_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 33.04 ps.
Worst transition: point delay_bench, out_pad rise transition_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 14.70 ps.

0 of 10 values miss.

Result: pass
