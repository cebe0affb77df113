# Liberty test cases

These files are written for the tests of the Liberty reader and writer. Every number in them is made up for the tests and was measured by no simulation.

| file | contents |
|---|---|
| `tt_025C_1v80_3v30/delay.tsv` | delay and transition of the three PAD arcs, 3 drives by 3 loads an edge, every value in a table different |
| `tt_025C_1v80_3v30/capacitance.tsv` | rise and fall capacitance of every input pin (case switching) and PAD (case buffer_on), methods gate and direct, and rows of OUT held and PAD buffer_off whose other values the Liberty must not take |
| `header_ps_ff.lib` | a library header in ps, fF and mV, so that a written file shows the unit conversion |
| `header_missing.lib` | the same header without `slew_derate_from_library` |
| `garbled_*.lib` | Liberty text the reader must refuse: an unclosed group, a missing colon, an unclosed comment, a table row short of a value |
| `continued.lib` | continued lines and an attribute without its semicolon, followed by a stray word the reader must refuse with its line number |
| `small.lef` | two macros with made-up sizes, for the area read from LEF |
| `nosize.lef` | a macro without a SIZE line |

The tests derive their other broken inputs (a missing column, a missing or duplicated point, a spread slew) from the tables above while they run.
