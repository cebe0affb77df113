/* Small pad library for the OpenSTA load check tests, written for them: delay and transition
   rise by 0.1 ns a pF of external load, and PAD holds 1 pF of its own */
library (sta_pad_linear) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("5, 30");
  }
  cell (nokit_pad) {
    pin (OUT) {
      direction : input;
      capacitance : 0.01;
    }
    pin (OE_N) {
      direction : input;
      capacitance : 0.01;
    }
    pin (PAD) {
      direction : inout;
      capacitance : 1.0;
      rise_capacitance : 1.0;
      fall_capacitance : 1.0;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("3.0, 5.5", "3.0, 5.5");
        }
        rise_transition (delay_2x2) {
          values ("1.0, 3.5", "1.0, 3.5");
        }
        cell_fall (delay_2x2) {
          values ("4.0, 6.5", "4.0, 6.5");
        }
        fall_transition (delay_2x2) {
          values ("2.0, 4.5", "2.0, 4.5");
        }
      }
    }
  }
}
