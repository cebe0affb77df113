# Pad ring against the map

Written by tools/ring_report.tcl from the run of make check at commit a01f9e8 on 8 cores, 2026-12-21, as `make check-ring` wrote it in build/report/ring.md. Every figure below comes from that run.

The ring of grid ci places 6 instances of sky130_fd_io__top_gpiov2 along the VDDIO and VCCD rails at tt_150C_1v80_3v30. Each driving pad's output delays in build/ring/ring.tsv are predicted from the map build/map/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.map at the pad's own averages, PAD load and input transition in the pattern's supply file, with the slew term from build/liberty/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib. A delay passes within 5% of the ring's value or 2 ps, whichever is larger.

## Pads

The VDDIO rail has 0.1 ohm a segment and a sink of 385 mA, the VCCD rail 0.1 ohm a segment and a sink of 180 mA. Position 1 is nearest the supply end. The static droops are the averages of the lines marked static in the supply file of the pattern named, and the external load is the PAD load of the supply files.

| pad | position | role | board net | board load (pF) | drive capacitor (pF) | external load (pF) | VDDIO static droop (%) | VCCD static droop (%) | static lines of |
|---|---|---|---|---|---|---|---|---|---|
| P1 | 1 | drive | P1 | 7 | 0 | 7 | 1.167 | 1 | single |
| R1 | 2 | receive | P2 | 8 | - | 10.038335 | 2.333 | 2 | single |
| P2 | 3 | drive | P2 | 8 | 0 | 10.038335 | 3.5 | 3 | single |
| P3 | 4 | drive | P3 | 16 | 0.3 | 16 | 4.667 | 4 | single |
| R2 | 5 | receive | P4 | 22 | - | 24.038335 | 5.833 | 5 | single |
| P4 | 6 | drive | P4 | 22 | 0 | 24.038335 | 7 | 6 | single |

Every external load must be the board load of the pad's net plus the Liberty's PAD capacitance (2.038335 pF) of every other pad on that net, within 1e-06 pF, in every supply file. 0 of 24 loads miss.

## Delays

The input transition is the supply file's, at OUT for out_pad, OE_N falling for an enable and OE_N rising for a disable; `-` is the map's own edge, for which the slew term is exactly zero. The static value is the map at zero droop on both rails with the same load and the slew term taken there.

| pad | pattern | arc | edge | VDDIO droop (%) | VCCD droop (%) | load (pF) | input transition (ns) | slew term (ps) | map (ns) | static (ns) | ring (ns) | error (ps) | error (%) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| P1 | single | out_pad | rise | 1.176 | 1 | 7 | - | +0.00 | 6.01610 | 5.95537 | 6.03638 | -20.28 | -0.34% | pass |
| P1 | single | out_pad | fall | 1.17 | 1 | 7 | - | +0.00 | 6.04117 | 5.96469 | 6.03090 | +10.27 | +0.17% | pass |
| P2 | single | out_pad | rise | 3.533 | 3 | 10.038335 | - | +0.00 | 6.56084 | 6.37240 | 6.53220 | +28.64 | +0.44% | pass |
| P2 | single | out_pad | fall | 3.51 | 3.001 | 10.038335 | - | +0.00 | 6.67287 | 6.43351 | 6.62310 | +49.77 | +0.75% | pass |
| P3 | single | out_pad | rise | 4.725 | 4.001 | 16 | 0.870326 | +112.10 | 7.41617 | 7.16537 | 7.40940 | +6.77 | +0.09% | pass |
| P3 | single | out_pad | fall | 4.678 | 4.001 | 16 | 0.476983 | +156.94 | 7.75764 | 7.41146 | 7.75000 | +7.64 | +0.10% | pass |
| P4 | single | out_pad | rise | 7.102 | 6 | 24.038335 | - | +0.00 | 8.31229 | 7.95364 | 8.28100 | +31.29 | +0.38% | pass |
| P4 | single | out_pad | fall | 7.018 | 6.001 | 24.038335 | - | +0.00 | 8.83633 | 8.24926 | 8.81100 | +25.33 | +0.29% | pass |
| P1 | together | out_pad | rise | 1.2 | 1.001 | 7 | - | +0.00 | 6.01723 | 5.95537 | 6.03365 | -16.42 | -0.27% | pass |
| P1 | together | out_pad | fall | 1.178 | 1.001 | 7 | - | +0.00 | 6.04170 | 5.96469 | 6.02880 | +12.90 | +0.21% | pass |
| P2 | together | out_pad | rise | 3.597 | 3.002 | 10.038335 | - | +0.00 | 6.56401 | 6.37240 | 6.53145 | +32.56 | +0.50% | pass |
| P2 | together | out_pad | fall | 3.529 | 3.002 | 10.038335 | - | +0.00 | 6.67412 | 6.43351 | 6.61960 | +54.52 | +0.82% | pass |
| P3 | together | out_pad | rise | 4.844 | 4.001 | 16 | 0.869684 | +112.05 | 7.42199 | 7.16532 | 7.42588 | -3.89 | -0.05% | pass |
| P3 | together | out_pad | fall | 4.705 | 4.002 | 16 | 0.469372 | +154.18 | 7.75680 | 7.40871 | 7.75180 | +5.00 | +0.06% | pass |
| P4 | together | out_pad | rise | 7.206 | 6.002 | 24.038335 | - | +0.00 | 8.31717 | 7.95364 | 8.28159 | +35.58 | +0.43% | pass |
| P4 | together | out_pad | fall | 7.043 | 6.003 | 24.038335 | - | +0.00 | 8.83842 | 8.24926 | 8.81150 | +26.92 | +0.31% | pass |
| P1 | staggered | out_pad | rise | 1.182 | 1.001 | 7 | - | +0.00 | 6.01638 | 5.95537 | 6.02798 | -11.60 | -0.19% | pass |
| P1 | staggered | out_pad | fall | 1.174 | 1.001 | 7 | - | +0.00 | 6.04142 | 5.96469 | 6.02550 | +15.92 | +0.26% | pass |
| P2 | staggered | out_pad | rise | 3.563 | 3.003 | 10.038335 | - | +0.00 | 6.56232 | 6.37240 | 6.53056 | +31.76 | +0.49% | pass |
| P2 | staggered | out_pad | fall | 3.524 | 3.002 | 10.038335 | - | +0.00 | 6.67377 | 6.43351 | 6.62000 | +53.77 | +0.81% | pass |
| P3 | staggered | out_pad | rise | 4.819 | 4.002 | 16 | 0.869423 | +112.03 | 7.42072 | 7.16529 | 7.41010 | +10.62 | +0.14% | pass |
| P3 | staggered | out_pad | fall | 4.703 | 4.003 | 16 | 0.477046 | +156.96 | 7.75945 | 7.41148 | 7.74950 | +9.95 | +0.13% | pass |
| P4 | staggered | out_pad | rise | 7.226 | 6 | 24.038335 | - | +0.00 | 8.31809 | 7.95364 | 8.28154 | +36.55 | +0.44% | pass |
| P4 | staggered | out_pad | fall | 7.044 | 6.003 | 24.038335 | - | +0.00 | 8.83850 | 8.24926 | 8.80980 | +28.70 | +0.33% | pass |
| P1 | enable | oe_pad_enable | rise | 1.175 | 1 | 7 | - | +0.00 | 6.07112 | 6.00896 | 6.08543 | -14.31 | -0.24% | pass |
| P1 | enable | oe_pad_enable | fall | 1.169 | 1 | 7 | - | +0.00 | 6.42469 | 6.34419 | 6.45500 | -30.31 | -0.47% | pass |
| P1 | enable | oe_pad_disable | rise | 1.178 | 1.001 | 7 | - | +0.00 | 3.06097 | 3.02539 | 3.01200 | +48.97 | +1.63% | pass |
| P1 | enable | oe_pad_disable | fall | 1.177 | 1 | 7 | - | +0.00 | 2.72271 | 2.68912 | 2.69400 | +28.71 | +1.07% | pass |
| P2 | enable | oe_pad_enable | rise | 3.529 | 3 | 10.038335 | - | +0.00 | 6.62018 | 6.42677 | 6.58480 | +35.38 | +0.54% | pass |
| P2 | enable | oe_pad_enable | fall | 3.509 | 3.001 | 10.038335 | - | +0.00 | 7.06634 | 6.81405 | 7.06300 | +3.34 | +0.05% | pass |
| P2 | enable | oe_pad_disable | rise | 3.535 | 3.001 | 10.038335 | - | +0.00 | 3.02847 | 2.92272 | 3.01400 | +14.47 | +0.48% | pass |
| P2 | enable | oe_pad_disable | fall | 3.531 | 3.001 | 10.038335 | - | +0.00 | 2.70402 | 2.60533 | 2.69300 | +11.02 | +0.41% | pass |
| P3 | enable | oe_pad_enable | rise | 4.718 | 4 | 16 | 0.454656 | +170.22 | 7.53185 | 7.27392 | 7.51565 | +16.20 | +0.22% | pass |
| P3 | enable | oe_pad_enable | fall | 4.675 | 4.001 | 16 | 0.454656 | +170.53 | 8.17041 | 7.80806 | 8.19600 | -25.59 | -0.31% | pass |
| P3 | enable | oe_pad_disable | rise | 4.712 | 4.003 | 16 | 0.833238 | +131.69 | 3.15297 | 3.01096 | 3.17000 | -17.03 | -0.54% | pass |
| P3 | enable | oe_pad_disable | fall | 4.707 | 4.003 | 16 | 0.833238 | +139.12 | 2.82647 | 2.69882 | 2.83300 | -6.53 | -0.23% | pass |
| P4 | enable | oe_pad_enable | rise | 7.093 | 5.999 | 24.038335 | - | +0.00 | 8.36867 | 7.99746 | 8.32790 | +40.77 | +0.49% | pass |
| P4 | enable | oe_pad_enable | fall | 7.015 | 6.001 | 24.038335 | - | +0.00 | 9.25728 | 8.65924 | 9.26900 | -11.72 | -0.13% | pass |
| P4 | enable | oe_pad_disable | rise | 7.072 | 6.001 | 24.038335 | - | +0.00 | 3.06926 | 2.85206 | 3.05100 | +18.26 | +0.60% | pass |
| P4 | enable | oe_pad_disable | fall | 7.062 | 6.001 | 24.038335 | - | +0.00 | 2.71856 | 2.52848 | 2.70900 | +9.56 | +0.35% | pass |

## Worst delay of each arc class

- out_pad: P2, pattern together, out_pad fall: map 6.67412 ns, ring 6.61960 ns, error +54.52 ps (+0.82%), 0.16 of the allowed 330.98 ps.
- oe_pad_enable: P2, pattern enable, oe_pad_enable rise: map 6.62018 ns, ring 6.58480 ns, error +35.38 ps (+0.54%), 0.11 of the allowed 329.24 ps.
- oe_pad_disable: P1, pattern enable, oe_pad_disable rise: map 3.06097 ns, ring 3.01200 ns, error +48.97 ps (+1.63%), 0.33 of the allowed 150.60 ps.

## Correlation

Pearson's coefficient, Equation 1 of Full-Circuit SPICE Simulation Based Validation of Dynamic Delay Estimation (Section IV), over the 40 compared delays, each prediction against the ring's delay. It is reported and has no bound.

| pair | coefficient |
|---|---|
| map at each pad's averages against the ring | 0.9999 |
| map at zero droop (static) against the ring | 0.9984 |

## Error histogram

The error of each compared delay, (map - ring) / ring, per arc class. Each bin is 0.5% wide, and a value exactly on a bin edge is counted in the bin above it.

| error (%) | out_pad | oe_pad_enable | oe_pad_disable |
|---|---|---|---|
| below -5.0 | 0 | 0 | 0 |
| -5.0 to -4.5 | 0 | 0 | 0 |
| -4.5 to -4.0 | 0 | 0 | 0 |
| -4.0 to -3.5 | 0 | 0 | 0 |
| -3.5 to -3.0 | 0 | 0 | 0 |
| -3.0 to -2.5 | 0 | 0 | 0 |
| -2.5 to -2.0 | 0 | 0 | 0 |
| -2.0 to -1.5 | 0 | 0 | 0 |
| -1.5 to -1.0 | 0 | 0 | 0 |
| -1.0 to -0.5 | 0 | 0 | 1 |
| -0.5 to 0.0 | 4 | 4 | 1 |
| 0.0 to 0.5 | 17 | 3 | 3 |
| 0.5 to 1.0 | 3 | 1 | 1 |
| 1.0 to 1.5 | 0 | 0 | 1 |
| 1.5 to 2.0 | 0 | 0 | 1 |
| 2.0 to 2.5 | 0 | 0 | 0 |
| 2.5 to 3.0 | 0 | 0 | 0 |
| 3.0 to 3.5 | 0 | 0 | 0 |
| 3.5 to 4.0 | 0 | 0 | 0 |
| 4.0 to 4.5 | 0 | 0 | 0 |
| 4.5 to 5.0 | 0 | 0 | 0 |
| 5.0 and above | 0 | 0 | 0 |
| all | 24 | 8 | 8 |

![Ring delay error per arc class](ring_errors.png)

## Not compared

An arc that does not switch in a pattern carries the pad's static averages in that pattern's supply file, marked static, and is not compared.

| pattern | static voltage lines |
|---|---|
| single | 44 |
| together | 44 |
| staggered | 44 |
| enable | 44 |

The receiving pads' 36 rows of pad_in, pad_in_h and board_path are read and checked for order and sign, and not compared: this check reads no input map.

## Window average

The rails of P4 in build/ring/../runs/gpiov2/tt_150C_1v80_3v30/ring_single/rails.txt, integrated by the trapezoid rule over the window of its out_pad rise row of the single pattern (ring.tsv line 8, 104.385 to 112.666 ns), against that row's averages. The droops must agree within 1% of the row's droop or 0.01 mV, whichever is larger.

| rail | row (V) | rails.txt (V) | row droop (mV) | rails.txt droop (mV) | allowed (mV) | result |
|---|---|---|---|---|---|---|
| VDDIO | 3.065650 | 3.065613 | 234.350 | 234.387 | 2.343 | pass |
| VCCD | 1.692000 | 1.691996 | 108.000 | 108.004 | 1.080 | pass |

## Cost of the ring

| pattern | run | wall (s) | core (s) |
|---|---|---|---|
| single | ring_single | 946.2 | 782.4 |
| together | ring_together | 665.8 | 663.7 |
| staggered | ring_staggered | 858.2 | 700.9 |
| enable | ring_enable_1 | 1491.9 | 1320.9 |
| enable | ring_enable_2 | 1522.4 | 1352.4 |
| all | | 5484.5 | 4820.3 |

0 of 40 delays miss.

Result: pass
