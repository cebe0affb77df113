library ("gopad_capacitance_case_ff") {
  comment : "Capacitance check case: values in fF, written by hand for the tests.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  type (sky130_fd_io__top_gpiov2_dm_bus) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
  cell ("sky130_fd_io__top_gpiov2") {
    pad_cell : true;
    bus (DM) {
      bus_type : sky130_fd_io__top_gpiov2_dm_bus;
      direction : input;
      pin ("DM[1]") {
        direction : input;
        capacitance : 5.1;
        rise_capacitance : 5.2;
        fall_capacitance : 5;
      }
      pin ("DM[0]") {
        direction : input;
        capacitance : 6.15;
        rise_capacitance : 6.3;
        fall_capacitance : 6;
      }
    }
    pin ("OUT") {
      direction : input;
      capacitance : 30.5;
      rise_capacitance : 31;
      fall_capacitance : 30;
    }
    pin ("IN") {
      direction : output;
    }
    pin ("PAD") {
      direction : inout;
      capacitance : 1250;
      rise_capacitance : 1300;
      fall_capacitance : 1200;
      is_pad : true;
    }
  }
}
