library ("gopad_capacitance_case_pf") {
  comment : "Capacitance check case: values in pF, written by hand for the tests.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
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
        capacitance : 0.0051;
        rise_capacitance : 0.0052;
        fall_capacitance : 0.005;
      }
      pin ("DM[0]") {
        direction : input;
        capacitance : 0.00615;
        rise_capacitance : 0.0063;
        fall_capacitance : 0.006;
      }
    }
    pin ("OUT") {
      direction : input;
      capacitance : 0.0305;
      rise_capacitance : 0.031;
      fall_capacitance : 0.03;
    }
    pin ("IN") {
      direction : output;
    }
    pin ("PAD") {
      direction : inout;
      capacitance : 1.25;
      rise_capacitance : 1.3;
      fall_capacitance : 1.2;
      is_pad : true;
    }
  }
}
