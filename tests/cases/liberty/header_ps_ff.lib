/* Header in ps, fF and mV, to show that the writer converts every value */
library ("gopad_test_header_ps_ff") {
	time_unit : "1ps";
	voltage_unit : "1mV";
	pulling_resistance_unit : "1kohm";
	capacitive_load_unit (1, ff);
	input_threshold_pct_rise : 50;
	input_threshold_pct_fall : 50;
	output_threshold_pct_rise : 50;
	output_threshold_pct_fall : 50;
	slew_lower_threshold_pct_rise : 20;
	slew_lower_threshold_pct_fall : 20;
	slew_upper_threshold_pct_rise : 80;
	slew_upper_threshold_pct_fall : 80;
	slew_derate_from_library : 1;
	three_state_pullup_res : "1";
	three_state_pulldn_res : "1";
}
