# gpiov2 netlist

Every bench, direct run and time-step run of GOPAD, and signoff's own re-simulation, use one netlist of sky130_fd_io__top_gpiov2: the kit's layout extracted by Magic with its wiring capacitance, matched against the kit's schematic by netgen, cleared of islands and with its parallel fingers merged. This report gives what that netlist step did, what the merge costs in accuracy, what each netlist form costs in run time, and how the plain and extracted netlists compare with the kit's Liberty. Each figure names the run that made it.

## Match against the kit schematic

netgen compares the extracted devices with the kit's schematic subcircuit, using the kit's netgen set-up (`libs.tech/netgen/sky130A_setup.tcl`). The known differences are the table `differences` in `lib/netlist.tcl`.

| kind | applies to | reason | count |
|---|---|---|---|
{MATCH_ROWS}

The match reports `{VERDICT}` on {MATCH_RUN}. The differences that the first study of the extracted layout had to write into a copy of the schematic (142 metal option-token and `Rshort` resistor sizes and the two ESD clamps at W = 5.57 um against 5.4 um) are not reported by this match. The kit's netgen set-up compares metal resistor sizes with a tolerance of 10, and it reported no property error at all. That study ran `signoff extract`, whose own extraction and match were not read for this report, so the cause of the difference was not traced.

## Islands and ties

Magic ties the substrate and every tapped well to the rail that its taps reach, so the extracted subcircuit has the kit's 39 ports and no substrate port. It keeps the kit's port order. Then the step removes what no device holds.

| what | count | how |
|---|---|---|
{ISLAND_ROWS}

One operating point of the merged netlist at tt_025C_1v80_3v30 then ran with no singular node.

## Netlist forms

| form | transistor instances | fingers | capacitors | file |
|---|---|---|---|---|
{FORM_ROWS}

The replacement of the unbinned ESD clamps (W below 17.495 um, replaced by `sky130_fd_pr__nfet_g5v0d10v5` of the same size) caught both extracted clamps at W = 5.57 um, and the schematic's two at W = 5.4 um.

## Merged against unmerged

`make check-merge` runs the delay bench at drive 1 (0.24 pF) and 12 pF on the unmerged netlist and compares every delay and transition with the same point of the merged netlist's delay tables. The bound is 0.5%.

| arc | edge | quantity | merged (ns) | unmerged (ns) | error |
|---|---|---|---|---|---|
{MERGE_ROWS}

## Costs

`./gopad costs` runs the delay bench at drive 1 and 12 pF on each netlist form, once with one point and once with two points in the deck, all six decks side by side on one machine, so that each sees the same load. The second transient of a deck costs what the first does, so the difference of the two decks is the cost of one transient. The run was made on the 8-core machine of this change's session with the netlists of the local build of commit {COSTS_COMMIT}.

| netlist | transistor instances | one point (core-s) | two points (core-s) | one transient (core-s) | set-up (core-s) |
|---|---|---|---|---|---|
{COSTS_ROWS}

## Kit comparison

Each figure is the median absolute error of the delays and slews of one arc class against the kit's Liberty tt_tt_025C_1v80_3v30, read as `lib/check/kit.tcl` reads it.

| arc class | plain schematic netlist | extracted netlist, fingers merged |
|---|---|---|
{KIT_ROWS}

The plain figures come from the fresh-clone CI run of commit da31090 (`reports/ci.md` of that landing), against the specification's 25% for plain netlists, with the disable arc left out. The extracted figures come from {KIT_RUN}, against the specification's 10% for netlists with parasitics.

The pin capacitances of the extracted netlist sit above the kit's. The median over the 40 rise and fall values is {CAP_MEDIAN}, and PAD measures {PAD_RISE} rising and {PAD_FALL} falling against the kit's 1.117 pF ({KIT_RUN}). The plain netlist gave PAD 0.44 pF rising and 0.46 pF falling. These figures have no bound.
