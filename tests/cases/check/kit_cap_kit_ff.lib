library ("gopad_kit_capacitance_case_kit") {
  comment : "Kit check case: the other side's pin capacitances in fF, written by hand for the tests.";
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
        rise_capacitance : 5;
        capacitance : 5;
        fall_capacitance : 5;
      }
      pin ("DM[0]") {
        direction : input;
        rise_capacitance : 6;
        capacitance : 6;
        fall_capacitance : 6;
      }
    }
    pin ("OUT") {
      direction : input;
      rise_capacitance : 40;
      capacitance : 32;
      fall_capacitance : 24;
    }
    pin ("OE_N") {
      direction : input;
    }
    pin ("INP_DIS") {
      direction : input;
      rise_capacitance : 6;
      fall_capacitance : 6;
    }
    pin ("IN") {
      direction : output;
    }
    pin ("PAD") {
      direction : inout;
      capacitance : 1000;
      is_pad : true;
    }
  }
}
