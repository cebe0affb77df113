/* An attribute without its colon on line 4 */
library ("gopad_test_colon") {
	time_unit : "1ns";
	voltage_unit "1V";
}
