# Pending-list test cases

Written for `tests/pending.test`. The listings follow the form that the Liberty step writes to `build/report/left_out_CELL__CORNER.tsv`; their figures are made up.

| file | what it holds |
|---|---|
| `good` | plan rows, a tool row whose stand-in make runs, and a left-out row |
| `waiver` | a row that waives the own capacitance gate |
| `signoff_arcs` | a row that waives signoff's arcs check |
| `tool_no_standin` | a tool row that names no stand-in |
| `no_reason` | a row with a key only |
| `left_out.tsv` | one left-out arc |
| `left_out_garbled.tsv` | a listing with a non-number |
