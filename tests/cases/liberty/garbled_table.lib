/* A table with one value too few in its second row */
library ("gopad_test_table") {
	cell ("c") {
		pin ("Y") {
			direction : output;
			timing () {
				related_pin : "A";
				cell_rise ("t") {
					index_1 ("0.1, 0.2");
					index_2 ("1, 2");
					values ("1, 2", \
					  "3");
				}
			}
		}
	}
}
