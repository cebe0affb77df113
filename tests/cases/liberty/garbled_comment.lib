library ("gopad_test_comment") {
	time_unit : "1ns";
	/* a comment that is never closed
}
