# Pending-list test cases

Written for `tests/pending.test`. The listings follow the form that the Liberty step writes to `build/report/left_out_CELL__CORNER.tsv`; their figures are made up.

| file | what it holds |
|---|---|
| `good` | plan rows, a tool row whose stand-in make check runs, and a left-out row |
| `median_tool` | a tool row that waives the kit median gate |
| `median` | the same row without `tool:` |
| `Makefile.case` | a Makefile of the project's shape: `check` runs `test` and `accuracy` through `$(MAKE)`, `accuracy` has `check-kit` and `check-three-state` as prerequisites (on a continued line), `check-three-state` has a prerequisite of its own, `check-late` is called with `-C .` inside a subshell, and `check-orphan` is a rule that only comments name |
| `waiver` | a row that waives the own capacitance gate |
| `signoff_arcs` | a row that waives signoff's arcs check |
| `tool_no_standin` | a tool row that names no stand-in |
| `tool_file_standin` | a tool row that names its stand-in by file, `lib/check/kit.tcl stands in`, not by make target |
| `no_reason` | a row with a key only |
| `left_out.tsv` | one left-out arc |
| `left_out_garbled.tsv` | a listing with a non-number |
