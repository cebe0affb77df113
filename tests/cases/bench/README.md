# Bench test cases

Written for `tests/bench.test`.

| file | what it holds |
|---|---|
| `linear_edge.txt` | a made-up rising edge in ngspice `wrdata` form: 0 V until 1 ns, a straight ramp to 1.8 V over 1 ns, then 1.8 V until 3 ns, sampled every 1 ps |
