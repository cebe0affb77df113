# Check cases

These inputs were written by hand for the tests of the capacitance check. Their numbers are made up and come from no run and no kit file.

| file | contents |
|---|---|
| `cap_pf.lib` | A Liberty with pins DM[1] and DM[0] (in a bus), OUT, IN and PAD, capacitances in pF |
| `cap_ff.lib` | The same file with capacitive_load_unit (1, ff) and every capacitance written in fF |
| `cap_direct.tsv` | A capacitance.tsv with gate and direct rows for DM[1], DM[0], OUT and PAD, each direct value within the bound of the Liberty's |
| `kit_cap_ours_pf.lib` | A Liberty of ours for the pin capacitance table of the kit comparison, capacitances in pF, with INP_DIS holding rise_capacitance alone and IN none |
| `kit_cap_kit_ff.lib` | The other side of that table, in fF, with made-up numbers above and below ours, PAD holding capacitance alone, OE_N no capacitance and SLOW left out |
| `sta_pad_linear.lib` | A pad library whose delays and transitions rise by 0.1 ns a pF of load, with 1 pF of its own on PAD, for the OpenSTA load check |

The tests of the kit comparison write their Liberty files of ours at run time, from the kit fixture in `tests/fixtures/check`, so that no file here holds values of the kit.
