# CI report

Written by tools/ci_report.tcl from the run of `.ci/run` (make check) on a fresh clone at commit da31090, on 8 cores, 2026-12-20. Every figure below comes from that run.

## Sign-off

signoff's last line:

    SIGNOFF OPEN gopad (not signed off): 4 passed; open: logic; not applicable: reference, spec, rebuilt, goals

| check | status | seconds |
|---|---|---|
| lock | pass | 0.1 |
| logic | open | 130.6 |
| liberty | pass | 1.5 |
| arcs | pass | 861.6 |
| reference | n/a | 0.8 |
| spec | n/a | 0.0 |
| rebuilt | n/a | 0.0 |
| goals | n/a | 0.0 |
| faults | pass | 1.4 |

## signoff's arcs check, every judged point

| item | Liberty (ps) | ngspice (ps) | error |
|---|---|---|---|
| delay/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall | 5285.1 | 5302.4 | -0.33% |
| slew/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall | 3049.8 | 3062.7 | -0.42% |
| delay/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall/between | 4164.5 | 4218.7 | -1.28% |
| slew/OUT-PAD@!OE_N&DM[2]&DM[1]&!DM[0]&!SLOW&!INP_DIS/fall/between | 2281.2 | 2382.2 | -4.24% |

## Netlist

Devices that the netlist step replaced, as `./gopad report-netlist` prints them:

| device | W (um) | L (um) | replaced by | reason |
|---|---|---|---|---|
| sky130_fd_pr__esd_nfet_g5v0d10v5 | 5.4 | 0.6 | sky130_fd_pr__nfet_g5v0d10v5 | the continuous models bin this device only from W = 17.495 um |

## Kit median (kit_tt_025C_1v80_3v30)

| class | points | median abs error | worst error | worst at | ours | kit |
|---|---|---|---|---|---|---|
| out_pad | 48 | 23.76% | -36.88% | OUT to PAD combinational rise_transition at 0.04242 ns, 5.442 pF (kit read at 6.117215 pF) | 0.9314 ns | 1.476 ns |
| enable | 48 | 24.45% | -36.49% | OE_N to PAD three_state_enable rise_transition at 0.58 ns, 5.442 pF (kit read at 6.117215 pF) | 0.9644 ns | 1.518 ns |
The median abs error of all 96 delays and slews is 24.24%, against the specification's reference_plain_pct of 25%.
Result: pass

## Left out of the Liberty

| cell | corner | part | kit median | limit |
|---|---|---|---|---|
| sky130_fd_io__top_gpiov2 | tt_025C_1v80_3v30 | oe_pad_disable | 37.84% | 25.0% |

## capacitance_tt_025C_1v80_3v30

The worst is ENABLE_VDDA_H fall: 10.669 fF against 10.772 fF, 0.21 times its bound.
0 of 40 values miss the bound.
Result: pass

## three_state_tt_025C_1v80_3v30

0 of 24 edges miss.
Result: pass

## disable

0 value(s) miss the bound of 5% or 2 ps.
Result: pass

## timestep_tt_025C_1v80_3v30

0 of 10 values miss.
Result: pass

## sta_load_tt_025C_1v80_3v30

0 of 4 values miss.
Result: pass

## arcs

0 value(s) miss the bound of 5% or 2 ps.
Result: pass

## Core time

| step | core-seconds | wall seconds |
|---|---|---|
| test | 7.1 | 7.4 |
| build | 2457.6 | 1124.4 |
| read | 0.3 | 0.3 |
| accuracy | 0.8 | 0.8 |
| signoff | 866.5 | 864.9 |
| arcs | 0.2 | 0.2 |

make check used 55.5 core-minutes on 8 cores, against a budget of 100.
