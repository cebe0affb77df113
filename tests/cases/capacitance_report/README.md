# Capacitance report cases

These inputs are for `tests/capacitance_report.test`. They are laid out as the `build/` folder of a run at tt_025C_1v80_3v30 and tt_150C_1v80_3v30, so that a copy of this folder can stand in as `build/`. Every number is made up and comes from no run and no kit file. The values were written once by a short throwaway script from the rules below, and the script is not kept.

| file | contents |
|---|---|
| `results/gpiov2/C/capacitance.tsv` | Gate and direct rows of every core-side pin of gpiov2 in the switching and held cases, and of PAD with the buffer on and off, on both edges |
| `results/gpiov2/C/miller.tsv` | Switching, held and Miller values of every core-side pin, gate and direct, taken from `capacitance.tsv` of the same corner |
| `results/gpiov2/C/clamps.tsv` | One to three clamped nets of every core-side pin except DM[0] and HLD_H_N, each 0 to 3.9 mV off its clamp. At tt_025C_1v80_3v30 the table has no method column and one row a net. At tt_150C_1v80_3v30 it has a method column and a row for each net in the gate and the direct run, the direct run 10% closer to the clamp |
| `results/gpiov2/C/pad_ac.tsv` | PAD's small-signal capacitance at 34 biases from 0 to 3.3 V, with the buffer on and off. At tt_025C_1v80_3v30 the 10 MHz value with the buffer on rises linearly from 1.60 to 1.70 pF and is 1.635 pF with it off; at tt_150C_1v80_3v30 it is 1.70 and 1.685 pF at every bias. The 1 MHz column is 0.1% above the 10 MHz one and the 100 MHz column 1% below |
| `liberty/sky130_fd_io__top_gpiov2__C.lib` | A library group holding only a comment in the writer's form, a time unit and a capacitive load unit. At tt_150C_1v80_3v30 the comment ends with a sentence that begins "Model extrapolation:" |

The direct switching values are 5 to 62 fF on the rising edge, and 4% less on the falling edge. At tt_150C_1v80_3v30 every value is 3% higher. Each gate value is its direct value times 1 + e / 100, written in six significant digits. The errors e of the switching case are spread from -3.4% to +3.5% in steps of 0.1%, so that every histogram bin of class mode holds values and a few values lie past the bound. In the held case e lies between -0.4% and +0.4%. The held value is the switching value less a Miller part of 5% to 34%, and DM[0] and HLD_H_N have no Miller part. PAD is about 1.65 pF with the buffer on and 15 to 16 fF less with it off, with errors below 0.5%.
