# Pin capacitance

Written by tools/capacitance_report.tcl from the run of make check at commit 1266285 on 8 cores, 2026-12-21. Every table and the figure below come from that run.

Every core-side pin of sky130_fd_io__top_gpiov2 (classes data, enable, mode and mode_h) is measured at tt_025C_1v80_3v30 and tt_150C_1v80_3v30. A pin's capacitance is the charge it takes over a rising or a falling edge, divided by the swing. Each pin is measured in two cases. In the switching case the stages after the pin are free to switch, and this is the value that the Liberty holds as rise_capacitance and fall_capacitance. In the held case the output nets of the first stage that the pin drives are clamped at the voltage they had before the edge. The Miller part is the switching value less the held value.

PAD is measured with its driver disabled (OE_N = 1), with the input buffer on (INP_DIS = 0, the value that the Liberty holds) and with it off (INP_DIS = 1).

Every case is run twice. The gate run is the characterisation run, in which a real gate drives the pin. The direct run replays the same edge from an ideal PWL source in a deck of its own, and it is the reference. The direct-run error is (gate - direct) / direct, so a positive error means that the gate run reads more than the direct run. The specification's bound is 3% of the direct value or 0.5 fF, whichever is larger.

## Corners

| corner | Liberty |
|---|---|
| tt_025C_1v80_3v30 | `build/liberty/sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30.lib` |
| tt_150C_1v80_3v30 | `build/liberty/sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30.lib` |

The values at tt_150C_1v80_3v30 are a model extrapolation, as the comment of its Liberty says: "Model extrapolation: 150 C lies outside -40 to 100 C, the temperatures of the kit's Liberty files of sky130_fd_io__top_gpiov2."

## Core-side pins

Rise and fall are the gate runs of the switching case, as the Liberty holds them, and held rise and fall the gate runs of the held case. The Miller part is given in fF and in % of the switching value. The errors are the direct-run errors of the switching values.

### tt_025C_1v80_3v30

| pin | class | rise (fF) | fall (fF) | held rise (fF) | held fall (fF) | Miller rise (fF) | Miller rise (%) | Miller fall (fF) | Miller fall (%) | error rise (%) | error fall (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| OUT | data | 43.665 | 41.218 | 41.135 | 41.092 | 2.530 | 5.79 | 0.126 | 0.31 | +0.29 | +0.16 |
| OE_N | enable | 28.956 | 27.179 | 27.121 | 27.074 | 1.835 | 6.34 | 0.105 | 0.39 | -0.20 | +0.15 |
| DM[2] | mode | 7.141 | 6.798 | 6.780 | 6.783 | 0.361 | 5.05 | 0.015 | 0.22 | +0.33 | +0.38 |
| DM[1] | mode | 6.245 | 5.775 | 5.794 | 5.796 | 0.452 | 7.23 | -0.021 | -0.36 | +0.39 | +0.66 |
| DM[0] | mode | 9.762 | 9.371 | 9.334 | 9.326 | 0.428 | 4.38 | 0.045 | 0.48 | +0.20 | +0.10 |
| SLOW | mode | 17.731 | 17.197 | 17.173 | 17.145 | 0.558 | 3.15 | 0.052 | 0.30 | -0.32 | -0.09 |
| INP_DIS | mode | 7.088 | 6.737 | 6.712 | 6.707 | 0.375 | 5.29 | 0.029 | 0.44 | +0.33 | +0.39 |
| IB_MODE_SEL | mode | 5.425 | 5.289 | 5.273 | 5.267 | 0.151 | 2.79 | 0.022 | 0.42 | +0.67 | +0.71 |
| VTRIP_SEL | mode | 7.492 | 7.140 | 7.113 | 7.107 | 0.380 | 5.07 | 0.033 | 0.46 | +0.31 | +0.31 |
| HLD_OVR | mode | 7.685 | 7.372 | 7.343 | 7.334 | 0.342 | 4.45 | 0.038 | 0.51 | +0.29 | +0.25 |
| ANALOG_EN | mode | 42.837 | 41.646 | 41.677 | 41.611 | 1.160 | 2.71 | 0.034 | 0.08 | -0.07 | +0.30 |
| ANALOG_SEL | mode | 27.508 | 27.148 | 27.055 | 27.038 | 0.453 | 1.65 | 0.110 | 0.40 | -0.00 | +0.00 |
| ANALOG_POL | mode | 23.935 | 23.586 | 23.434 | 23.420 | 0.501 | 2.10 | 0.166 | 0.70 | +0.29 | +0.04 |
| ENABLE_VDDIO | mode | 63.615 | 63.140 | 63.380 | 63.268 | 0.236 | 0.37 | -0.128 | -0.20 | +0.02 | +0.03 |
| HLD_H_N | mode_h | 6.068 | 6.097 | 5.851 | 5.838 | 0.217 | 3.58 | 0.259 | 4.25 | +0.33 | +0.68 |
| ENABLE_H | mode_h | 18.907 | 17.518 | 17.769 | 17.730 | 1.138 | 6.02 | -0.211 | -1.21 | +0.09 | +0.22 |
| ENABLE_INP_H | mode_h | 11.755 | 11.570 | 12.422 | 12.388 | -0.667 | -5.67 | -0.818 | -7.07 | -0.12 | -0.23 |
| ENABLE_VDDA_H | mode_h | 39.702 | 39.557 | 39.557 | 39.545 | 0.145 | 0.37 | 0.013 | 0.03 | +0.01 | +0.08 |
| ENABLE_VSWITCH_H | mode_h | 33.095 | 33.067 | 32.879 | 32.870 | 0.216 | 0.65 | 0.197 | 0.60 | +0.05 | +0.26 |

### tt_150C_1v80_3v30

| pin | class | rise (fF) | fall (fF) | held rise (fF) | held fall (fF) | Miller rise (fF) | Miller rise (%) | Miller fall (fF) | Miller fall (%) | error rise (%) | error fall (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| OUT | data | 44.064 | 42.033 | 41.652 | 41.612 | 2.412 | 5.47 | 0.421 | 1.00 | -0.02 | -0.03 |
| OE_N | enable | 29.141 | 27.553 | 27.515 | 27.470 | 1.626 | 5.58 | 0.083 | 0.30 | -0.05 | +0.38 |
| DM[2] | mode | 7.210 | 6.948 | 6.906 | 6.907 | 0.304 | 4.22 | 0.041 | 0.60 | +0.88 | +0.16 |
| DM[1] | mode | 6.291 | 5.938 | 5.918 | 5.921 | 0.373 | 5.92 | 0.017 | 0.29 | +1.11 | +0.24 |
| DM[0] | mode | 9.828 | 9.520 | 9.487 | 9.482 | 0.341 | 3.46 | 0.037 | 0.39 | +0.53 | +0.12 |
| SLOW | mode | 17.690 | 17.340 | 17.322 | 17.302 | 0.368 | 2.08 | 0.038 | 0.22 | +0.49 | -0.11 |
| INP_DIS | mode | 7.156 | 6.888 | 6.868 | 6.863 | 0.289 | 4.03 | 0.025 | 0.36 | +0.89 | +0.16 |
| IB_MODE_SEL | mode | 5.584 | 5.431 | 5.430 | 5.425 | 0.154 | 2.75 | 0.006 | 0.11 | +0.29 | +0.10 |
| VTRIP_SEL | mode | 7.556 | 7.293 | 7.268 | 7.263 | 0.288 | 3.81 | 0.030 | 0.41 | +0.93 | +0.16 |
| HLD_OVR | mode | 7.754 | 7.520 | 7.497 | 7.492 | 0.257 | 3.32 | 0.028 | 0.37 | +0.86 | +0.13 |
| ANALOG_EN | mode | 42.997 | 41.948 | 41.909 | 41.857 | 1.088 | 2.53 | 0.091 | 0.22 | -0.10 | +0.19 |
| ANALOG_SEL | mode | 27.605 | 27.283 | 27.164 | 27.153 | 0.442 | 1.60 | 0.130 | 0.48 | -0.04 | +0.19 |
| ANALOG_POL | mode | 24.006 | 23.720 | 23.544 | 23.517 | 0.462 | 1.93 | 0.203 | 0.86 | -0.11 | -0.07 |
| ENABLE_VDDIO | mode | 64.081 | 63.640 | 63.771 | 63.687 | 0.310 | 0.48 | -0.047 | -0.07 | +0.41 | +0.48 |
| HLD_H_N | mode_h | 6.092 | 6.148 | 5.945 | 5.932 | 0.146 | 2.40 | 0.215 | 3.50 | +0.05 | +0.64 |
| ENABLE_H | mode_h | 19.148 | 17.687 | 18.054 | 18.014 | 1.095 | 5.72 | -0.327 | -1.85 | -0.06 | +0.14 |
| ENABLE_INP_H | mode_h | 11.903 | 11.755 | 12.669 | 12.644 | -0.766 | -6.43 | -0.889 | -7.56 | -0.31 | -0.19 |
| ENABLE_VDDA_H | mode_h | 39.739 | 39.610 | 39.709 | 39.699 | 0.029 | 0.07 | -0.089 | -0.22 | -0.03 | +0.06 |
| ENABLE_VSWITCH_H | mode_h | 33.005 | 33.035 | 33.038 | 33.031 | -0.032 | -0.10 | 0.004 | 0.01 | -0.01 | +0.25 |

## PAD

PAD with its driver disabled, from the gate runs with the input buffer on and off. Each value has its direct-run error beside it, and the last column is the value with the buffer off less the value with it on.

| corner | edge | buffer on (fF) | error (%) | buffer off (fF) | error (%) | off less on (fF) |
|---|---|---|---|---|---|---|
| tt_025C_1v80_3v30 | rise | 2028.540 | +0.00 | 2004.280 | +0.00 | -24.260 |
| tt_025C_1v80_3v30 | fall | 2019.130 | -0.00 | 1976.350 | +0.00 | -42.780 |
| tt_150C_1v80_3v30 | rise | 2041.150 | +0.00 | 2001.190 | +0.00 | -39.960 |
| tt_150C_1v80_3v30 | fall | 2035.520 | -0.00 | 1992.740 | +0.00 | -42.780 |

### PAD against the small-signal method

PAD's edge in the transient runs is a ramp as slow as the delay tables' own PAD transition at the middle drive and load (OUT to PAD rise_transition for the rising edge, fall_transition for the falling edge), and its window ends when PAD's charge has settled: the last time the charge lay 0.1% of the edge's charge short of its value at the end of the edge's slot. The later charge is what still arrives after the window, until the end of the slot. The second method is the small-signal capacitance of the same netlist, from an AC analysis at each of 34 DC biases from 0 V to VDDIO with the driver off, averaged over the swing. It is taken at 10 MHz, where the capacitance is flat, and its averages at 1 MHz and 100 MHz are given to show that. The difference is (transient - small-signal) / small-signal, and `lib/check/pad_ac.tcl` holds it to the capacitance bound.

| corner | case | edge | edge transition (ns) | transient (fF) | window (ns) | later charge (fC) | small-signal at 10 MHz (fF) | difference (%) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80_3v30 | buffer_on | rise | 1.82 | 2028.540 | 4.172 | 6.70 | 1994.331 | +1.72 |
| tt_025C_1v80_3v30 | buffer_on | fall | 2.272 | 2019.130 | 4.957 | 6.67 | 1994.331 | +1.24 |
| tt_025C_1v80_3v30 | buffer_off | rise | 1.82 | 2004.280 | 4.17 | 6.62 | 1980.691 | +1.19 |
| tt_025C_1v80_3v30 | buffer_off | fall | 2.272 | 1976.350 | 4.955 | 6.53 | 1980.691 | -0.22 |
| tt_150C_1v80_3v30 | buffer_on | rise | 2.939 | 2041.150 | 6.122 | 6.74 | 2013.678 | +1.36 |
| tt_150C_1v80_3v30 | buffer_on | fall | 3.056 | 2035.520 | 6.55 | 6.72 | 2013.678 | +1.08 |
| tt_150C_1v80_3v30 | buffer_off | rise | 2.939 | 2001.190 | 6.135 | 6.61 | 1998.051 | +0.16 |
| tt_150C_1v80_3v30 | buffer_off | fall | 3.056 | 1992.740 | 6.951 | 6.58 | 1998.051 | -0.27 |

| corner | case | biases | 1 MHz (fF) | 10 MHz (fF) | 100 MHz (fF) | lowest at 10 MHz (fF) | highest at 10 MHz (fF) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80_3v30 | buffer_on | 34 | 1996.174 | 1994.331 | 1980.246 | 1926.510 | 2158.580 |
| tt_025C_1v80_3v30 | buffer_off | 34 | 1983.502 | 1980.691 | 1965.898 | 1905.380 | 2074.570 |
| tt_150C_1v80_3v30 | buffer_on | 34 | 2016.158 | 2013.678 | 1994.625 | 1956.390 | 2203.770 |
| tt_150C_1v80_3v30 | buffer_off | 34 | 2001.496 | 1998.051 | 1978.387 | 1935.400 | 2203.380 |

## Direct-run errors

The largest direct-run error of each corner and case, by magnitude, and the number of values over the specification's bound. The check of the Liberty's values against the direct runs is `lib/check/capacitance.tcl`, and this table only states the counts.

| corner | case | values | largest error (%) | pin | edge | over the bound |
|---|---|---|---|---|---|---|
| tt_025C_1v80_3v30 | switching | 38 | +0.71 | IB_MODE_SEL | fall | 0 |
| tt_025C_1v80_3v30 | held | 38 | +0.75 | DM[0] | fall | 0 |
| tt_025C_1v80_3v30 | buffer_on | 2 | -0.00 | PAD | fall | 0 |
| tt_025C_1v80_3v30 | buffer_off | 2 | +0.00 | PAD | rise | 0 |
| tt_150C_1v80_3v30 | switching | 38 | +1.11 | DM[1] | rise | 0 |
| tt_150C_1v80_3v30 | held | 38 | +0.54 | ANALOG_SEL | rise | 0 |
| tt_150C_1v80_3v30 | buffer_on | 2 | -0.00 | PAD | fall | 0 |
| tt_150C_1v80_3v30 | buffer_off | 2 | +0.00 | PAD | rise | 0 |

## Clamps

In the held case each output net of the first stage that a pin drives is clamped at its voltage before the edge. The table gives the number of clamped nets of each pin and the largest difference between a net's voltage just before its clamp closes and the clamp's voltage, over every run that the clamp table holds.

### tt_025C_1v80_3v30

| pin | clamped nets | largest difference (mV) | net |
|---|---|---|---|
| OUT | 2 | 0.00 | sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__com_opath_datoev2_0/sky130_fd_io__gpio_dat_ls_1v2_0/a_2251_2228# (gate run) |
| OE_N | 1 | 0.00 | sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__com_opath_datoev2_0/sky130_fd_io__gpio_dat_lsv2_0/a_2251_2228# (gate run) |
| DM[2] | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_ls_v2_0/a_992_934# (gate run) |
| DM[1] | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_ls_en_1_v2_0/a_992_934# (direct run) |
| DM[0] | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_ls_v2_2/a_992_934# (gate run) |
| SLOW | 1 | 0.00 | sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__gpiov2_octl_0/m2_5755_2254r# (gate run) |
| INP_DIS | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_ls_v2_1/a_992_934# (gate run) |
| IB_MODE_SEL | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_lsv2_0/a_4944_2496# (gate run) |
| VTRIP_SEL | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_ls_1v2_0/a_992_934# (gate run) |
| HLD_OVR | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__com_ctl_hldv2_0/sky130_fd_io__com_ctl_ls_0/a_992_934# (gate run) |
| ANALOG_EN | 2 | 0.00 | sky130_fd_io__gpiov2_amux_0/sky130_fd_io__gpiov2_amux_ctl_logic_0/sky130_fd_io__gpiov2_amux_decoder_0/sky130_fd_io__inv_1_6/Y (gate run) |
| ANALOG_SEL | 1 | 0.00 | sky130_fd_io__gpiov2_amux_0/sky130_fd_io__gpiov2_amux_ctl_logic_0/sky130_fd_io__gpiov2_amux_decoder_0/sky130_fd_io__inv_1_13/Y (gate run) |
| ANALOG_POL | 1 | 0.00 | sky130_fd_io__gpiov2_amux_0/sky130_fd_io__gpiov2_amux_ctl_logic_0/sky130_fd_io__gpiov2_amux_decoder_0/sky130_fd_io__inv_1_11/A (gate run) |
| ENABLE_VDDIO | 4 | 0.00 | sky130_fd_io__gpiov2_ipath_0/sky130_fd_io__gpiov2_ibuf_se_0/sky130_fd_io__gpiov2_inbuf_lvinv_x1_0/IN (gate run) |
| HLD_H_N | 2 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__com_ctl_hldv2_0/a_2967_3918# (gate run) |
| ENABLE_H | 5 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__com_ctl_hldv2_0/sky130_fd_io__com_ctl_ls_0/rst_h (direct run) |
| ENABLE_INP_H | 4 | 3.33 | sky130_fd_io__gpiov2_ctl_0/a_11267_4330# (gate run) |
| ENABLE_VDDA_H | 2 | 0.00 | a_382_14828# (direct run) |
| ENABLE_VSWITCH_H | 2 | 0.00 | a_3218_11709# (direct run) |

The largest difference at tt_025C_1v80_3v30 is 3.33 mV, on net sky130_fd_io__gpiov2_ctl_0/a_11267_4330# (gate run) of ENABLE_INP_H.

### tt_150C_1v80_3v30

| pin | clamped nets | largest difference (mV) | net |
|---|---|---|---|
| OUT | 2 | 0.00 | sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__com_opath_datoev2_0/sky130_fd_io__gpio_dat_ls_1v2_0/a_2251_2228# (gate run) |
| OE_N | 1 | 0.00 | sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__com_opath_datoev2_0/sky130_fd_io__gpio_dat_lsv2_0/a_2251_2228# (gate run) |
| DM[2] | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_ls_v2_0/a_992_934# (gate run) |
| DM[1] | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_ls_en_1_v2_0/a_992_934# (direct run) |
| DM[0] | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_ls_v2_2/a_992_934# (gate run) |
| SLOW | 1 | 0.00 | sky130_fd_io__gpio_opathv2_0/sky130_fd_io__gpiov2_octl_dat_0/sky130_fd_io__gpiov2_octl_0/m2_5755_2254r# (gate run) |
| INP_DIS | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_ls_v2_1/a_992_934# (gate run) |
| IB_MODE_SEL | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_lsv2_0/a_4944_2496# (gate run) |
| VTRIP_SEL | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__gpiov2_ctl_lsbank_0/sky130_fd_io__com_ctl_ls_1v2_0/a_992_934# (gate run) |
| HLD_OVR | 1 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__com_ctl_hldv2_0/sky130_fd_io__com_ctl_ls_0/a_992_934# (gate run) |
| ANALOG_EN | 2 | 0.00 | sky130_fd_io__gpiov2_amux_0/sky130_fd_io__gpiov2_amux_ctl_logic_0/sky130_fd_io__gpiov2_amux_decoder_0/sky130_fd_io__inv_1_6/Y (gate run) |
| ANALOG_SEL | 1 | 0.00 | sky130_fd_io__gpiov2_amux_0/sky130_fd_io__gpiov2_amux_ctl_logic_0/sky130_fd_io__gpiov2_amux_decoder_0/sky130_fd_io__inv_1_13/Y (gate run) |
| ANALOG_POL | 1 | 0.00 | sky130_fd_io__gpiov2_amux_0/sky130_fd_io__gpiov2_amux_ctl_logic_0/sky130_fd_io__gpiov2_amux_decoder_0/sky130_fd_io__inv_1_11/A (gate run) |
| ENABLE_VDDIO | 4 | 0.00 | sky130_fd_io__gpiov2_ipath_0/sky130_fd_io__gpiov2_ibuf_se_0/sky130_fd_io__gpiov2_inbuf_lvinv_x1_0/IN (gate run) |
| HLD_H_N | 2 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__com_ctl_hldv2_0/a_2967_3918# (direct run) |
| ENABLE_H | 5 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__com_ctl_hldv2_0/sky130_fd_io__com_ctl_ls_0/rst_h (direct run) |
| ENABLE_INP_H | 4 | 0.02 | sky130_fd_io__gpiov2_ctl_0/a_11267_4330# (gate run) |
| ENABLE_VDDA_H | 2 | 0.00 | a_382_14828# (direct run) |
| ENABLE_VSWITCH_H | 2 | 0.00 | a_3218_11709# (direct run) |

The largest difference at tt_150C_1v80_3v30 is 0.02 mV, on net sky130_fd_io__gpiov2_ctl_0/a_11267_4330# (gate run) of ENABLE_INP_H.

## Error histograms

Direct-run errors of the Liberty's values (the switching case of the core-side pins and buffer on for PAD) per pin class, with both corners and both edges pooled. Class mode_h is counted as mode. Each bin is 0.5% wide, and a value exactly on a bin edge is counted in the bin above it.

| error (%) | data | enable | mode | pad |
|---|---|---|---|---|
| below -3.0 | 0 | 0 | 0 | 0 |
| -3.0 to -2.5 | 0 | 0 | 0 | 0 |
| -2.5 to -2.0 | 0 | 0 | 0 | 0 |
| -2.0 to -1.5 | 0 | 0 | 0 | 0 |
| -1.5 to -1.0 | 0 | 0 | 0 | 0 |
| -1.0 to -0.5 | 0 | 0 | 0 | 0 |
| -0.5 to 0.0 | 2 | 2 | 16 | 2 |
| 0.0 to 0.5 | 2 | 2 | 41 | 2 |
| 0.5 to 1.0 | 0 | 0 | 10 | 0 |
| 1.0 to 1.5 | 0 | 0 | 1 | 0 |
| 1.5 to 2.0 | 0 | 0 | 0 | 0 |
| 2.0 to 2.5 | 0 | 0 | 0 | 0 |
| 2.5 to 3.0 | 0 | 0 | 0 | 0 |
| 3.0 and above | 0 | 0 | 0 | 0 |
| all | 4 | 4 | 68 | 4 |

![Direct-run error histograms per pin class](capacitance_errors.png)

