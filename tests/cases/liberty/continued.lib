/* Continued lines, an attribute that ends at its line without a semicolon,
   and a stray word on line 13 that the reader must name */
library ("gopad_test_continued") {
	time_unit : "1ns"
	capacitive_load_unit (1, \
	  pf);
	cell ("c") {
		area : 2;
		values ("1, 2", \
		  "3, 4", \
		  "5, 6");
	}
	stray
}
