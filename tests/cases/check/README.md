# Check cases

These inputs are for the tests of the capacitance checks. Their numbers are made up and come from no run and no kit file. The rows of `cap_direct.tsv` were written by a short script from made-up values, and the script is not kept. The other files were written by hand.

| file | contents |
|---|---|
| `cap_pf.lib` | A Liberty with pins DM[1] and DM[0] (in a bus), OUT, IN and PAD, capacitances in pF |
| `cap_ff.lib` | The same file with capacitive_load_unit (1, ff) and every capacitance written in fF |
| `cap_direct.tsv` | A capacitance.tsv with gate and direct rows of DM[1], DM[0] and OUT in cases switching and held, and of PAD in cases buffer_on and buffer_off, on both edges. Every direct value of switching and buffer_on lies within the bound of the Liberty's value, and every gate value of held and buffer_off within the bound of its direct value |
| `kit_cap_ours_pf.lib` | A Liberty of ours for the pin capacitance table of the kit comparison, capacitances in pF, with INP_DIS holding rise_capacitance alone and IN none |
| `kit_cap_kit_ff.lib` | The other side of that table, in fF, with made-up numbers above and below ours, PAD holding capacitance alone, OE_N no capacitance and SLOW left out |
| `pad_ac.lib` | A Liberty of tt_025C_1v80_3v30 whose PAD holds 2.03 pF rising and 2.02 pF falling, for the small-signal check of PAD |
| `pad_ac_capacitance.tsv` | PAD's transient rows for that check: 2.03 and 2.02 pF with the input buffer on, as the Liberty, and 2.0 pF on both edges with it off |
| `pad_ac.tsv` | A small-signal table of PAD at 34 biases from 0 to 3.3 V: with the buffer on the 10 MHz value rises linearly from 1.95 to 2.05 pF (2.0 pF averaged over the swing), with it off it is 1.98 pF at every bias; the 1 MHz column is 0.1% above and the 100 MHz column 1% below. A short Tcl loop wrote it, and the loop is not kept |
| `sta_pad_linear.lib` | A pad library whose delays and transitions rise by 0.1 ns a pF of load, with 1 pF of its own on PAD, for the OpenSTA load check |

The tests of the kit comparison write their Liberty files of ours at run time, from the kit fixture in `tests/fixtures/check`, so that no file here holds values of the kit.
