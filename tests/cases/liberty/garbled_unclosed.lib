/* A cell group that is never closed */
library ("gopad_test_unclosed") {
	time_unit : "1ns";
	cell ("a") {
		area : 1;
}
