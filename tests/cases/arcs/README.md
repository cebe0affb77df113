# Arcs check test cases

Written for `tests/check_arcs.test`. The report files stand in for signoff's `report.json` and hold only the parts the check reads; their note texts are made up in the form of signoff's notes. The Liberty the tests compare with is written at test time from the made-up results in `tests/cases/liberty/tt_025C_1v80_3v30`.

| file | what it holds |
|---|---|
| `report_disable.json` | an arcs check whose note names the timing type three_state_disable as not simulated, in the words of signoff 1.6c |
| `report_edges.json` | a note that names OE_N rise to PAD rise and fall as not simulated |
| `report_caps.json` | a note that names two pin capacitances as not simulated and hides 11 more, in the words of signoff 1.6c |
| `report_error.json` | an arcs check that ended in an error |
| `report_none.json` | an arcs check with no such note |
| `report_more.json` | a note that names one arc and "2 more" |
| `report_unread.json` | a "not simulated" note that names no arc in a readable form |
| `report_no_arcs.json` | a report with no arcs check |
| `report_garbled.json` | text that is not JSON |
| `report_items.json` | an arcs check with items in the name form of signoff 1.6c (made-up figures) |
| `report_corner.json` | items for OUT fall at tt_025C_1v80_3v30 only: the grid delay and the slew between passed, the grid slew failed and the delay between was skipped |
| `report_judged.json` | the four items of OUT fall (delay and slew, grid and between) passed at both CI corners |
| `report_judged_025C.json` | the four items of `report_judged.json` at tt_025C_1v80_3v30 only, as the 25 C run's report would hold them |
| `report_judged_150C.json` | the four items of `report_judged.json` at tt_150C_1v80_3v30 only, as the 150 C run's report would hold them |
| `report_no_status.json` | an item without a status |
| `report_no_edge.json` | a delay item whose name stops after the arc |
| `report_bad_edge.json` | a slew item whose edge is neither rise nor fall |
| `report_repeat.json` | one delay item twice, failed the first time and passed the second |
