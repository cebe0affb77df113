# Supply-to-delay map

Written by tools/map_report.tcl from the run of make check at commit a01f9e8 on 8 cores, 2026-12-21. Every figure below comes from that run.

The map holds the delay and transition of OUT to PAD and of OE_N to PAD (enable and disable, at both PAD levels) of sky130_fd_io__top_gpiov2 at tt_150C_1v80_3v30, with SLOW = 0. Each point is one transient with buf_4 driving OUT and OE_N on its own edge from the drooped VCCD node. VDDIO_Q moves with VDDIO and VCCHIB with VCCD. Droop is (nominal - V) / nominal, so a negative droop is an overvoltage.

## Grid

| axis | values | nominal |
|---|---|---|
| VDDIO droop (%) | -10, 0, 10 | 3.3 V |
| VCCD droop (%) | -10, 0, 10 | 1.8 V |
| PAD load (pF) | 5, 9, 12, 20, 30 | external to PAD |

The map file `build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map` has 45 points and the columns `out_pad_rise_delay_ns`, `out_pad_rise_transition_ns`, `out_pad_rise_pin_transition_ns`, `out_pad_fall_delay_ns`, `out_pad_fall_transition_ns`, `out_pad_fall_pin_transition_ns`, `oe_pad_enable_rise_delay_ns`, `oe_pad_enable_rise_transition_ns`, `oe_pad_enable_rise_pin_transition_ns`, `oe_pad_enable_fall_delay_ns`, `oe_pad_enable_fall_transition_ns`, `oe_pad_enable_fall_pin_transition_ns`, `oe_pad_disable_rise_delay_ns`, `oe_pad_disable_rise_pin_transition_ns`, `oe_pad_disable_fall_delay_ns`, `oe_pad_disable_fall_pin_transition_ns`.

## Cost

Each grid deck holds the VCCD points of one load and VDDIO droop, so its set-up is paid once for three points. The core-seconds a point below share that set-up out. Each unseen point is a deck of its own. In make check every map deck runs in the second build pool, a worker a core, beside signoff and the rest of that pool, so its time includes that load on the machine.

| run | kind | points | load (pF) | core-s | core-s a point |
|---|---|---|---|---|---|
| map_5pF_vddio-10 | grid | 3 | 5 | 187.6 | 62.5 |
| map_5pF_vddio0 | grid | 3 | 5 | 225.5 | 75.2 |
| map_5pF_vddio10 | grid | 3 | 5 | 217.7 | 72.5 |
| map_9pF_vddio-10 | grid | 3 | 9 | 243.8 | 81.3 |
| map_9pF_vddio0 | grid | 3 | 9 | 219.3 | 73.1 |
| map_9pF_vddio10 | grid | 3 | 9 | 229.7 | 76.6 |
| map_12pF_vddio-10 | grid | 3 | 12 | 246.3 | 82.1 |
| map_12pF_vddio0 | grid | 3 | 12 | 249.5 | 83.2 |
| map_12pF_vddio10 | grid | 3 | 12 | 250.4 | 83.5 |
| map_20pF_vddio-10 | grid | 3 | 20 | 222.4 | 74.1 |
| map_20pF_vddio0 | grid | 3 | 20 | 227.6 | 75.9 |
| map_20pF_vddio10 | grid | 3 | 20 | 227.5 | 75.8 |
| map_30pF_vddio-10 | grid | 3 | 30 | 224.8 | 74.9 |
| map_30pF_vddio0 | grid | 3 | 30 | 218.8 | 72.9 |
| map_30pF_vddio10 | grid | 3 | 30 | 222.6 | 74.2 |
| map_timestep_10ps | timestep | 1 | 12 | 360.1 | 360.1 |
| map_delay_bench | delay_bench | 1 | 12 | 81.3 | 81.3 |

A map point cost 75.9 core-seconds on average over the 45 grid points, set-up included. The map and unseen steps took 4176 of the build pools' 11909 core-seconds (35%).
The whole of make check took 32.5 minutes of wall time and 221.7 core-minutes on 8 cores, so the map and unseen steps were 31% of its core-minutes.

## Delay against VDDIO droop

OUT to PAD delay at nominal VCCD, from the map file. The figure `map_delay.png` is drawn by gnuplot from the same values.

| load (pF) | VDDIO droop (%) | rise delay (ns) | fall delay (ns) | enable rise (ns) | enable fall (ns) |
|---|---|---|---|---|---|
| 5 | -10 | 5.3591 | 5.2236 | 5.3987 | 5.5910 |
| 5 | 0 | 5.6626 | 5.6462 | 5.7141 | 6.0248 |
| 5 | 10 | 6.1246 | 6.2510 | 6.2018 | 6.6685 |
| 9 | -10 | 5.9493 | 5.8337 | 5.9875 | 6.2046 |
| 9 | 0 | 6.2482 | 6.2832 | 6.3038 | 6.6636 |
| 9 | 10 | 6.7393 | 6.9318 | 6.8215 | 7.3510 |
| 12 | -10 | 6.3069 | 6.2476 | 6.3448 | 6.6200 |
| 12 | 0 | 6.6071 | 6.7175 | 6.6591 | 7.0983 |
| 12 | 10 | 7.1090 | 7.3962 | 7.1914 | 7.8158 |
| 20 | -10 | 7.2342 | 7.2563 | 7.2627 | 7.6503 |
| 20 | 0 | 7.4969 | 7.7881 | 7.5440 | 8.1726 |
| 20 | 10 | 7.9844 | 8.5534 | 8.0645 | 8.9734 |
| 30 | -10 | 8.4090 | 8.3214 | 8.4305 | 8.7422 |
| 30 | 0 | 8.6280 | 8.9300 | 8.6669 | 9.3777 |
| 30 | 10 | 9.0646 | 9.8236 | 9.1356 | 10.2599 |

![OUT to PAD delay against VDDIO droop](map_delay.png)

## Unseen points

Each unseen point is its own transient at supplies and a load that no grid value holds, and `lib/check/unseen.tcl` compares every delay and transition of the map with it.

Each delay and transition of build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map, looked up at the points of build/results/gpiov2/tt_150C_1v80_3v30/unseen.tsv, against the run of the same point. The map's axes are grid ci's, and the points are u1, u2, u3, u4, each with every edge of every arc. A value passes within 5% of the run's value or 2 ps, whichever is larger.

| point | VDDIO droop (%) | VCCD droop (%) | load (pF) | arc | edge | quantity | map (ns) | direct (ns) | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | 6.5 | 4 | 15 | out_pad | rise | delay_ns | 7.28148 | 7.25029 | +31.19 | +0.43% | pass |
| u1 | 6.5 | 4 | 15 | out_pad | rise | transition_ns | 3.34942 | 3.29669 | +52.73 | +1.60% | pass |
| u1 | 6.5 | 4 | 15 | out_pad | fall | delay_ns | 7.59055 | 7.56639 | +24.16 | +0.32% | pass |
| u1 | 6.5 | 4 | 15 | out_pad | fall | transition_ns | 3.63715 | 3.67663 | -39.48 | -1.07% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | rise | delay_ns | 7.34539 | 7.31574 | +29.65 | +0.41% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | rise | transition_ns | 3.37678 | 3.32026 | +56.52 | +1.70% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | fall | delay_ns | 7.99671 | 7.97674 | +19.97 | +0.25% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_enable | fall | transition_ns | 3.64849 | 3.68700 | -38.51 | -1.04% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_disable | fall | delay_ns | 2.73158 | 2.71430 | +17.28 | +0.64% | pass |
| u1 | 6.5 | 4 | 15 | oe_pad_disable | rise | delay_ns | 3.07003 | 3.04990 | +20.13 | +0.66% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | rise | delay_ns | 5.96079 | 5.96047 | +0.32 | +0.01% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | rise | transition_ns | 2.60168 | 2.57733 | +24.35 | +0.94% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | fall | delay_ns | 5.88590 | 5.87004 | +15.86 | +0.27% | pass |
| u2 | -6 | 7.5 | 8 | out_pad | fall | transition_ns | 2.35434 | 2.34253 | +11.81 | +0.50% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | rise | delay_ns | 5.99447 | 5.99637 | -1.90 | -0.03% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | rise | transition_ns | 2.64962 | 2.63034 | +19.28 | +0.73% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | fall | delay_ns | 6.25804 | 6.23859 | +19.45 | +0.31% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_enable | fall | transition_ns | 2.37511 | 2.36019 | +14.92 | +0.63% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_disable | fall | delay_ns | 2.60576 | 2.58215 | +23.61 | +0.91% | pass |
| u2 | -6 | 7.5 | 8 | oe_pad_disable | rise | delay_ns | 2.91263 | 2.88270 | +29.93 | +1.04% | pass |
| u3 | 3 | -7 | 22 | out_pad | rise | delay_ns | 7.85352 | 7.82054 | +32.98 | +0.42% | pass |
| u3 | 3 | -7 | 22 | out_pad | rise | transition_ns | 4.38118 | 4.36486 | +16.32 | +0.37% | pass |
| u3 | 3 | -7 | 22 | out_pad | fall | delay_ns | 8.24536 | 8.23575 | +9.61 | +0.12% | pass |
| u3 | 3 | -7 | 22 | out_pad | fall | transition_ns | 4.40020 | 4.41373 | -13.53 | -0.31% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | rise | delay_ns | 7.91694 | 7.87125 | +45.69 | +0.58% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | rise | transition_ns | 4.38556 | 4.36731 | +18.25 | +0.42% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | fall | delay_ns | 8.65160 | 8.62745 | +24.15 | +0.28% | pass |
| u3 | 3 | -7 | 22 | oe_pad_enable | fall | transition_ns | 4.41539 | 4.42568 | -10.29 | -0.23% | pass |
| u3 | 3 | -7 | 22 | oe_pad_disable | fall | delay_ns | 2.56449 | 2.55447 | +10.02 | +0.39% | pass |
| u3 | 3 | -7 | 22 | oe_pad_disable | rise | delay_ns | 2.89794 | 2.88970 | +8.24 | +0.29% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | rise | delay_ns | 6.19827 | 6.18058 | +17.69 | +0.29% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | rise | transition_ns | 2.70389 | 2.68908 | +14.81 | +0.55% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | fall | delay_ns | 6.19331 | 6.17327 | +20.04 | +0.32% | pass |
| u4 | -3.5 | -2.5 | 9.5 | out_pad | fall | transition_ns | 2.61139 | 2.60502 | +6.37 | +0.24% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | rise | delay_ns | 6.24986 | 6.23226 | +17.60 | +0.28% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | rise | transition_ns | 2.74761 | 2.73216 | +15.45 | +0.57% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | fall | delay_ns | 6.57105 | 6.54418 | +26.87 | +0.41% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_enable | fall | transition_ns | 2.62692 | 2.61834 | +8.58 | +0.33% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_disable | fall | delay_ns | 2.54263 | 2.53394 | +8.69 | +0.34% | pass |
| u4 | -3.5 | -2.5 | 9.5 | oe_pad_disable | rise | delay_ns | 2.84823 | 2.83771 | +10.52 | +0.37% | pass |

Worst value: point u1, oe_pad_enable rise transition_ns, error +56.52 ps (+1.70%), 0.34 of the allowed 166.01 ps.
Worst delay: point u2, oe_pad_disable rise delay_ns, error +29.93 ps (+1.04%), 0.21 of the allowed 144.13 ps.
Worst transition: point u1, oe_pad_enable rise transition_ns, error +56.52 ps (+1.70%), 0.34 of the allowed 166.01 ps.

The largest error is 1.70%, within the 3% share of the bound that interpolation may take. This share is reported only and does not change the result.

The map's 6 columns of buf_4's own edge at the input pin (out_pad_rise_pin_transition_ns, out_pad_fall_pin_transition_ns, oe_pad_enable_rise_pin_transition_ns, oe_pad_enable_fall_pin_transition_ns, oe_pad_disable_rise_pin_transition_ns, oe_pad_disable_fall_pin_transition_ns) are not compared, because the direct rows carry no pin transition.

0 of 40 values miss.

Result: pass

## Time step

One map point again with a 10 ps step, by `lib/check/timestep.tcl --against map`.

Each delay and transition of build/results/gpiov2/tt_150C_1v80_3v30/map_timestep.tsv against the same point of build/results/gpiov2/tt_150C_1v80_3v30/map.tsv; the bound is 1.0%. Both tables hold every row of grid ci, every output arc and edge of sky130_fd_io__top_gpiov2.

| arc | edge | quantity | characterisation (ns) | 10 ps step (ns) | error | result |
|---|---|---|---|---|---|---|
| out_pad | rise | delay_ns | 6.60707 | 6.58173 | +0.385% | pass |
| out_pad | rise | transition_ns | 2.93953 | 2.93439 | +0.175% | pass |
| out_pad | fall | delay_ns | 6.71751 | 6.69814 | +0.289% | pass |
| out_pad | fall | transition_ns | 3.05576 | 3.05282 | +0.096% | pass |
| oe_pad_enable | rise | delay_ns | 6.65913 | 6.63851 | +0.311% | pass |
| oe_pad_enable | rise | transition_ns | 2.97008 | 2.96754 | +0.086% | pass |
| oe_pad_enable | fall | delay_ns | 7.09833 | 7.06698 | +0.444% | pass |
| oe_pad_enable | fall | transition_ns | 3.06632 | 3.06327 | +0.100% | pass |
| oe_pad_disable | fall | delay_ns | 2.58046 | 2.58047 | -0.000% | pass |
| oe_pad_disable | rise | delay_ns | 2.89780 | 2.89613 | +0.058% | pass |

0 of 10 values miss.

Result: pass

## Second bench

The map file at its nominal point against the delay bench at the same load, whose pins buf_4 drives straight from a PWL source, by `lib/check/unseen.tcl --against delay_bench`.

Each delay and transition of build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map, looked up at the points of build/results/gpiov2/tt_150C_1v80_3v30/map_delay_bench.tsv, against the run of the same point. The map's axes are grid ci's, and the points are delay_bench, each with every edge of every arc. A value passes within 0.5% of the run's value or 0 ps, whichever is larger.

| point | VDDIO droop (%) | VCCD droop (%) | load (pF) | arc | edge | quantity | map (ns) | direct (ns) | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| delay_bench | 0 | 0 | 12 | out_pad | rise | delay_ns | 6.60707 | 6.60707 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | out_pad | rise | transition_ns | 2.93953 | 2.93953 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | out_pad | fall | delay_ns | 6.71751 | 6.71751 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | out_pad | fall | transition_ns | 3.05576 | 3.05576 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | rise | delay_ns | 6.65913 | 6.65913 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | rise | transition_ns | 2.97008 | 2.97008 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | fall | delay_ns | 7.09833 | 7.09833 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_enable | fall | transition_ns | 3.06632 | 3.06632 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_disable | fall | delay_ns | 2.58046 | 2.58046 | +0.00 | +0.00% | pass |
| delay_bench | 0 | 0 | 12 | oe_pad_disable | rise | delay_ns | 2.89780 | 2.89780 | +0.00 | +0.00% | pass |

Worst value: point delay_bench, out_pad rise delay_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 33.04 ps.
Worst delay: point delay_bench, out_pad rise delay_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 33.04 ps.
Worst transition: point delay_bench, out_pad rise transition_ns, error +0.00 ps (+0.00%), 0.00 of the allowed 14.70 ps.

The map's 6 columns of buf_4's own edge at the input pin (out_pad_rise_pin_transition_ns, out_pad_fall_pin_transition_ns, oe_pad_enable_rise_pin_transition_ns, oe_pad_enable_fall_pin_transition_ns, oe_pad_disable_rise_pin_transition_ns, oe_pad_disable_fall_pin_transition_ns) are not compared, because the direct rows carry no pin transition.

0 of 10 values miss.

Result: pass
