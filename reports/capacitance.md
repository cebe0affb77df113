# Pin capacitance

Written by tools/capacitance_report.tcl from the run of make check at commit e9114e4 on 8 cores, 2026-12-22. Every table and the figure below come from that run.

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
| OUT | data | 43.587 | 41.302 | 41.139 | 41.091 | 2.449 | 5.62 | 0.210 | 0.51 | +0.18 | +0.51 |
| OE_N | enable | 29.013 | 27.131 | 27.130 | 27.067 | 1.883 | 6.49 | 0.064 | 0.23 | +0.73 | +0.48 |
| DM[2] | mode | 7.565 | 6.750 | 6.781 | 6.783 | 0.784 | 10.36 | -0.032 | -0.48 | -0.02 | +0.83 |
| DM[1] | mode | 6.978 | 5.726 | 5.793 | 5.796 | 1.184 | 16.97 | -0.071 | -1.23 | -0.06 | -0.01 |
| DM[0] | mode | 10.127 | 9.328 | 9.334 | 9.327 | 0.793 | 7.83 | 0.002 | 0.02 | -0.01 | +0.17 |
| SLOW | mode | 17.974 | 17.159 | 17.182 | 17.137 | 0.792 | 4.41 | 0.023 | 0.13 | +0.11 | +0.27 |
| INP_DIS | mode | 7.515 | 6.688 | 6.712 | 6.705 | 0.803 | 10.69 | -0.018 | -0.27 | -0.03 | +0.79 |
| IB_MODE_SEL | mode | 5.479 | 5.270 | 5.274 | 5.269 | 0.205 | 3.73 | 0.002 | 0.03 | +0.73 | +0.01 |
| VTRIP_SEL | mode | 7.908 | 7.094 | 7.113 | 7.107 | 0.796 | 10.06 | -0.013 | -0.18 | -0.02 | +0.67 |
| HLD_OVR | mode | 8.059 | 7.330 | 7.343 | 7.333 | 0.715 | 8.88 | -0.004 | -0.05 | -0.00 | +0.56 |
| ANALOG_EN | mode | 42.870 | 41.677 | 41.688 | 41.613 | 1.183 | 2.76 | 0.064 | 0.15 | +0.24 | +0.34 |
| ANALOG_SEL | mode | 27.511 | 27.129 | 27.056 | 27.039 | 0.454 | 1.65 | 0.091 | 0.33 | +0.24 | +0.39 |
| ANALOG_POL | mode | 23.903 | 23.541 | 23.440 | 23.409 | 0.463 | 1.94 | 0.132 | 0.56 | +0.19 | +0.32 |
| ENABLE_VDDIO | mode | 63.665 | 63.184 | 63.392 | 63.297 | 0.273 | 0.43 | -0.113 | -0.18 | +0.28 | +0.26 |
| HLD_H_N | mode_h | 6.045 | 6.053 | 5.850 | 5.841 | 0.196 | 3.23 | 0.212 | 3.51 | -0.03 | -0.03 |
| ENABLE_H | mode_h | 18.873 | 17.473 | 17.766 | 17.739 | 1.107 | 5.87 | -0.266 | -1.52 | -0.03 | -0.04 |
| ENABLE_INP_H | mode_h | 11.765 | 11.591 | 12.427 | 12.392 | -0.662 | -5.63 | -0.800 | -6.90 | -0.04 | -0.05 |
| ENABLE_VDDA_H | mode_h | 39.681 | 39.508 | 39.557 | 39.552 | 0.124 | 0.31 | -0.044 | -0.11 | -0.04 | -0.04 |
| ENABLE_VSWITCH_H | mode_h | 33.065 | 32.967 | 32.878 | 32.879 | 0.187 | 0.56 | 0.088 | 0.27 | -0.04 | -0.04 |

### tt_150C_1v80_3v30

| pin | class | rise (fF) | fall (fF) | held rise (fF) | held fall (fF) | Miller rise (fF) | Miller rise (%) | Miller fall (fF) | Miller fall (%) | error rise (%) | error fall (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| OUT | data | 44.059 | 42.262 | 41.657 | 41.614 | 2.402 | 5.45 | 0.648 | 1.53 | +0.19 | +0.38 |
| OE_N | enable | 29.366 | 27.665 | 27.524 | 27.472 | 1.843 | 6.28 | 0.193 | 0.70 | +0.65 | +0.46 |
| DM[2] | mode | 7.372 | 6.903 | 6.905 | 6.907 | 0.467 | 6.33 | -0.004 | -0.06 | +0.51 | +0.63 |
| DM[1] | mode | 6.921 | 5.872 | 5.919 | 5.921 | 1.002 | 14.48 | -0.049 | -0.83 | +0.16 | +0.76 |
| DM[0] | mode | 10.069 | 9.476 | 9.489 | 9.482 | 0.580 | 5.76 | -0.006 | -0.07 | +0.31 | +0.50 |
| SLOW | mode | 18.029 | 17.323 | 17.333 | 17.297 | 0.697 | 3.86 | 0.027 | 0.15 | +0.11 | +0.30 |
| INP_DIS | mode | 7.336 | 6.841 | 6.868 | 6.862 | 0.468 | 6.38 | -0.021 | -0.31 | +0.48 | +0.64 |
| IB_MODE_SEL | mode | 5.605 | 5.404 | 5.430 | 5.424 | 0.175 | 3.12 | -0.020 | -0.36 | +0.68 | +0.67 |
| VTRIP_SEL | mode | 7.735 | 7.247 | 7.269 | 7.263 | 0.467 | 6.03 | -0.016 | -0.23 | +0.46 | +0.58 |
| HLD_OVR | mode | 7.881 | 7.477 | 7.497 | 7.489 | 0.383 | 4.86 | -0.011 | -0.15 | +0.52 | +0.54 |
| ANALOG_EN | mode | 43.109 | 42.028 | 41.926 | 41.865 | 1.183 | 2.75 | 0.164 | 0.39 | +0.23 | +0.35 |
| ANALOG_SEL | mode | 27.621 | 27.304 | 27.167 | 27.153 | 0.454 | 1.64 | 0.151 | 0.55 | +0.24 | +0.37 |
| ANALOG_POL | mode | 24.005 | 23.747 | 23.550 | 23.530 | 0.456 | 1.90 | 0.217 | 0.91 | +0.19 | +0.35 |
| ENABLE_VDDIO | mode | 64.156 | 63.682 | 63.811 | 63.716 | 0.345 | 0.54 | -0.034 | -0.05 | +0.27 | +0.27 |
| HLD_H_N | mode_h | 6.087 | 6.106 | 5.946 | 5.935 | 0.141 | 2.32 | 0.171 | 2.80 | -0.03 | -0.03 |
| ENABLE_H | mode_h | 19.144 | 17.654 | 18.055 | 18.023 | 1.090 | 5.69 | -0.369 | -2.09 | -0.03 | -0.04 |
| ENABLE_INP_H | mode_h | 11.935 | 11.772 | 12.682 | 12.645 | -0.747 | -6.26 | -0.873 | -7.42 | -0.04 | -0.05 |
| ENABLE_VDDA_H | mode_h | 39.732 | 39.567 | 39.718 | 39.712 | 0.014 | 0.03 | -0.145 | -0.37 | -0.04 | -0.04 |
| ENABLE_VSWITCH_H | mode_h | 32.994 | 32.939 | 33.039 | 33.037 | -0.045 | -0.14 | -0.098 | -0.30 | -0.04 | -0.04 |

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
| tt_025C_1v80_3v30 | switching | 38 | +0.83 | DM[2] | fall | 0 |
| tt_025C_1v80_3v30 | held | 38 | +0.81 | INP_DIS | fall | 0 |
| tt_025C_1v80_3v30 | buffer_on | 2 | -0.00 | PAD | fall | 0 |
| tt_025C_1v80_3v30 | buffer_off | 2 | +0.00 | PAD | rise | 0 |
| tt_150C_1v80_3v30 | switching | 38 | +0.76 | DM[1] | fall | 0 |
| tt_150C_1v80_3v30 | held | 38 | +0.72 | DM[2] | fall | 0 |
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
| HLD_H_N | 2 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__com_ctl_hldv2_0/a_2967_3918# (direct run) |
| ENABLE_H | 5 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__com_ctl_hldv2_0/sky130_fd_io__com_ctl_ls_0/rst_h (gate run) |
| ENABLE_INP_H | 4 | 3.33 | sky130_fd_io__gpiov2_ctl_0/a_11267_4330# (gate run) |
| ENABLE_VDDA_H | 2 | 0.00 | a_382_14828# (direct run) |
| ENABLE_VSWITCH_H | 2 | 0.00 | a_3218_11709# (gate run) |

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
| HLD_H_N | 2 | 0.00 | sky130_fd_io__gpiov2_ctl_0/sky130_fd_io__com_ctl_hldv2_0/a_2967_3918# (gate run) |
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
| -0.5 to 0.0 | 0 | 0 | 27 | 2 |
| 0.0 to 0.5 | 3 | 2 | 26 | 2 |
| 0.5 to 1.0 | 1 | 2 | 15 | 0 |
| 1.0 to 1.5 | 0 | 0 | 0 | 0 |
| 1.5 to 2.0 | 0 | 0 | 0 | 0 |
| 2.0 to 2.5 | 0 | 0 | 0 | 0 |
| 2.5 to 3.0 | 0 | 0 | 0 | 0 |
| 3.0 and above | 0 | 0 | 0 | 0 |
| all | 4 | 4 | 68 | 4 |

![Direct-run error histograms per pin class](capacitance_errors.png)

