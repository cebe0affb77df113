library ("sky130_fd_io__top_gpiov2__tt_025C_1v80_3v30") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell ("sky130_fd_io__top_gpiov2") {
    pin ("OUT") {
      direction : input;
      rise_capacitance : 0.043;
      fall_capacitance : 0.041;
    }
    pin ("PAD") {
      direction : inout;
      capacitance : 2.025;
      rise_capacitance : 2.03;
      fall_capacitance : 2.02;
      is_pad : true;
    }
  }
}
