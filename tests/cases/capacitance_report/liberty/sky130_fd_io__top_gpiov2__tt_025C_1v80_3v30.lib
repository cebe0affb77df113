library ("sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30") {
  comment : "Written by gopad liberty from the results in build/results/gpiov2/tt_025C_1v80_3v30. Units and thresholds from the header of sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib (kit corner tt_tt_025C_1v80_3v30).";
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
}
