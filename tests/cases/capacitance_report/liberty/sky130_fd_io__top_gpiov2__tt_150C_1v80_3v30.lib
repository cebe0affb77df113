library ("sky130_fd_io__top_gpiov2__tt_150C_1v80_3v30") {
  comment : "Written by gopad liberty from the results in build/results/gpiov2/tt_150C_1v80_3v30. Units and thresholds from the header of sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib (kit corner tt_tt_025C_1v80_3v30, the nearest shipped one). Model extrapolation: 150 C lies outside -40 to 100 C, the temperatures of the kit's Liberty files of sky130_fd_io__top_gpiov2.";
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
}
