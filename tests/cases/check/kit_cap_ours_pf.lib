library ("gopad_kit_capacitance_case_ours") {
  comment : "Kit check case: our pin capacitances in pF, written by hand for the tests.";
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
        rise_capacitance : 0.0055;
        fall_capacitance : 0.0045;
      }
      pin ("DM[0]") {
        direction : input;
        rise_capacitance : 0.0063;
        fall_capacitance : 0.0057;
      }
    }
    pin ("OUT") {
      direction : input;
      rise_capacitance : 0.03;
      fall_capacitance : 0.03;
    }
    pin ("OE_N") {
      direction : input;
      rise_capacitance : 0.025;
      fall_capacitance : 0.024;
    }
    pin ("SLOW") {
      direction : input;
      rise_capacitance : 0.014;
      fall_capacitance : 0.014;
    }
    pin ("INP_DIS") {
      direction : input;
      rise_capacitance : 0.0072;
    }
    pin ("IN") {
      direction : output;
    }
    pin ("PAD") {
      direction : inout;
      rise_capacitance : 1.3;
      fall_capacitance : 1.2;
      is_pad : true;
    }
  }
}
