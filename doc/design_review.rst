Design review findings
======================

This table follows every finding of the design review of the plan, and the
cases of the second review. Each row gives the failing case in short, its
severity, the fix, and the test or run that covers it. A part that is not
built yet says so, and its row in ``signoff/pending`` keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Analog ports listed as plain pins let signoff put a source on
       PAD_A_NOESD_H, which pins PAD through sub-ohm metal.
     - high
     - The analog ports, AMUXBUS_A/B and TIE_* are direction-only pins in
       the Liberty, unconnected in every bench and ``"open"`` in the signoff
       ``bias``.
     - ``bench::dut`` leaves them open (``tests/bench.test``); the Liberty
       writer test of direction-only pins (``tests/liberty.test``); the
       signoff ``liberty`` and ``arcs`` checks of the CI build.
   * - R2
     - A three-state disable cannot be measured on a capacitor, and signoff
       notes disable arcs as not simulated.
     - high
     - The disable is measured with the kit header's 1 kohm pull to the
       opposite rail, from the OE_N crossing until the driver's rail current
       (VDDIO for PAD high, VSSIO for PAD low) has fallen to 10% of its value
       before the edge, with a scalar zero transition. Enables start from
       the opposite rail. ``lib/check/arcs.tcl`` re-simulates every arc that
       signoff notes as not simulated, at one grid point and one point
       between.
     - The delay bench of the CI build; ``lib/check/arcs.tcl`` on what
       signoff notes (``make check-arcs``) and on the disable tables of the
       full Liberty (``make check-disable``), with its tests;
       ``lib/check/three_state.tcl``, which checks that PAD follows the pull
       after every disable edge. The map bench measures both disables at
       every map point the same way, and its check of the driver's rail
       current before each disable edge uses the point's own drooped VDDIO
       (``tests/bench.test``, bench-5.5).
   * - R3
     - ``make check`` did not fit 100 core-minutes on two cores.
     - high
     - The CI sample is gpiov2 only; every step prints its core-seconds
       through ``tools/timed``. R15 replaced the 2-core rule of this fix:
       the budget is now 45 minutes of wall time on the CI machine.
     - The core-second table and the wall time that ``make check`` prints
       at its end.
   * - R4
     - Fault copies repeated heavy steps.
     - high
     - ``pf_as_ff`` rebuilds only the Liberty from built results and fails
       ``make check-capacitance``. The fault copy reuses the netlist and
       the results already built.
     - signoff's ``faults`` check of the CI build. ``out_gate_length``
       reruns the netlist step on the extraction already built
       (``--reuse extraction``), OUT's one capacitance deck and the Liberty
       step with one job. ``droop_sign`` is not built
       yet.
   * - R5
     - The droop-sign fault crashed on a grid edge instead of failing on a
       value.
     - high
     - The ``ci`` map axes run from -10 to 10% on both rails. The map's
       lookup locates each axis with the table module's relative tolerance of
       1e-9, so 3.63 V on a 3.3 V VDDIO (a droop of -10.000000000000004%)
       reads the -10% edge, and a value past an edge fails with the axis and
       the value. The ring and the droop_sign fault are not built yet.
     - ``tests/map.test`` (map-1.9 and map-1.10 on both edges of every axis
       and at 3.63 V, map-2 just past each edge); the ring and the fault are
       not built yet (``plan:ring``, ``plan:fault:droop_sign``).
   * - R6
     - The 150 C corner had no gate.
     - high
     - CI builds gpiov2 at 150 C as well as 25 C: the same arcs and
       capacitances in a Liberty of its own, and the map. The Liberty's
       ``comment`` flags 150 C as model extrapolation, because the kit's
       Liberty files of the pad span -40 to 100 C only, and the CI and
       capacitance reports repeat the flag. ``signoff/gopad.toml`` has
       both corners, so signoff judges both on every landing.
     - signoff's ``liberty`` and ``arcs`` items of both corners in
       ``report.json``; ``make check-capacitance``, ``check-three-state``
       and ``check-sta-load`` at both corners; ``make check-unseen``,
       ``check-map-timestep`` and ``check-map-bench``;
       ``tests/liberty.test`` (liberty-3.11 to 3.11.2, the flag at 150 C
       and 125 C and none at 25 C).
   * - R7
     - A straight line in load misses the driver's knee near 12 pF.
     - high
     - The CI load axis is 5, 12, 20 and 30 pF. With 5, 12 and 30 pF only,
       signoff's arcs check found the OUT to PAD fall transition between 12
       and 30 pF above the table's straight line by more than the bound, so
       the grid gained a point at 20 pF (that signoff run was not recorded
       with its commit).
     - signoff's ``arcs`` check at grid points and between points. For the
       map, the unseen points at 8, 9.5, 15 and 22 pF (``make
       check-unseen``), see B11.
   * - R8
     - buf_4 alone gives pin transitions of 0.04 to 0.13 ns only.
     - medium
     - A capacitor between the gate and the pin sets the pin transition.
       buf_4 pulls up about 2.5 times slower than it pulls down, so one
       capacitor gives rising OUT and OE_N transitions up to 1.44 ns and
       falling ones only up to 0.59 ns (``corners.tcl``, drive 0, 0.24 and
       0.50 pF). The largest capacitor was 0.53 pF on the plain netlist;
       the extracted OUT pin's larger capacitance took its rising
       transition past the kit's last index point of 1.5 ns, so it is now
       0.50 pF.
     - The delay tables of the CI build. Falling pin transitions above
       0.59 ns lie outside the tables (see the README's limits).
   * - R9
     - Resistively shielded pins made the capacitance depend on the edge.
     - medium
     - Charge is integrated from the start of the edge until the pin has
       settled within 1% and later charge is reported apart. The direct run
       drives an ideal source that replays the characterisation edge's shape
       at the same 20-80% transition over the same window. Charge is taken
       from a charge meter inside the deck, because the ``integ`` measure on
       a 100 ps step was 1 to 3% off on a plain 5 fF capacitor; the meter
       reads that capacitor exactly (``tests/bench.test``).
     - ``lib/check/capacitance.tcl`` on the CI build at both corners, for
       the Liberty's values and for the held and buffer-off cases, each
       against its own direct run. FILT_IN_H of xres4v2 and its two edge
       rates are not built yet (``plan:pad:sky130_fd_io__top_xres4v2``).
   * - R10
     - The release run was priced by point counts.
     - medium
     - Jobs are priced by simulated time times points and started longest
       first.
     - ``tests/pool.test`` (longest first). The release run is not built yet.
   * - R11
     - signoff's logic check walked the pad for a long time.
     - high
     - ``legal`` states the mode and a short ``vectors`` sequence toggles
       OUT, OE_N and INP_DIS; the CI loads stop at 30 pF.
     - The time of the ``logic`` check in the signoff log of CI.
   * - R12
     - The plain netlist is about 30% faster than the kit's tables.
     - high
     - Every bench now runs on the kit's extracted layout (R16, R17), held
       to the specification's 10% for netlists with parasitics
       (``reference_extracted_pct``). The kit check prints the median per
       arc class. No bound is widened. An arc class whose median misses is
       left out of the written Liberty and listed with its error; the
       corner goes too when what is left still misses.
     - ``lib/check/kit.tcl --netlist extracted`` in every CI run
       (``reports/ci.md`` gives the measured medians);
       ``tests/check_kit.test`` for a class just past the bound under each
       netlist kind.
   * - R13
     - The kit's load index includes the PAD pin's own capacitance.
     - medium
     - Our PAD tables index the external load that the bench places, which
       is also what signoff places (see case S1 and B10). The kit check reads
       the kit's tables at our load plus the kit's PAD capacitance, and says
       so in its output.
     - ``tests/check_kit.test`` has a case that fails when the offset is
       dropped.
   * - R14
     - The droop-sign fault crashed again: with a ``ci`` VCCD axis of 0 and
       10% only, a ring pad at 4% VCCD droop read with the sign reversed
       leaves the grid.
     - high
     - The ``ci`` VCCD axis keeps -10, 0 and 10%.
     - ``tests/build.test`` (build-3.1, the decks of the ``ci`` map). The
       ring and the fault are not built yet (``plan:ring``,
       ``plan:fault:droop_sign``).
   * - R15
     - The budget could not close with the extracted netlist: steps ran one
       after another, decks of one point paid their set-up each time, the
       netlist step was in no line, and signoff runs on one core whatever
       the core count.
     - high
     - Decks hold several points (one load each). Every deck of every step
       goes into one pool, longest first, and a direct capacitance deck
       waits only for the characterisation run it replays. The netlist step
       is a budget line of its own, and no fault copy extracts again. The
       budget is wall time on the CI machine (45 minutes on 8 cores), and
       ``make check`` prints its wall time, core-minutes, cores and busy
       cores. With both corners in signoff, ``make check`` first builds
       only what the Liberty holds, then runs signoff on one core beside a
       second pool of the other decks: 26.2 minutes in the CI run of
       143fa41, with signoff at 1083 s.
     - ``tests/pool.test`` and ``tests/build.test`` for the pool and the
       ``--decks liberty`` part; the figures that ``make check`` prints, in
       ``reports/ci.md``.
   * - R16
     - The netlist step stopped on gpiov2's own layout: 156 floating metal
       pieces and one n-well with no tap reach only capacitors, and ngspice
       finds the matrix singular at such a node.
     - high
     - Capacitors of exactly 0 F are dropped first, then every node that
       reaches only capacitors is removed by the star-to-mesh transform.
       Each kind is a row of the known-differences table in
       ``lib/netlist.tcl``, and the step prints its count. A node of any
       other kind that reaches only capacitors stops the step, and so does
       a singular matrix in the operating point that follows.
     - ``tests/netlist.test`` with ``tests/cases/netlist/islands.spice``
       (one metal island and one tapless well, singular in ngspice until
       they are removed) and ``unknown_island.spice``; the operating point
       of every netlist build.
   * - R17
     - A capacitance reduction would lump pin-to-first-stage coupling to
       ground and move rail charge onto ground, which no delay comparison
       sees.
     - medium
     - No capacitor is reduced. Parallel fingers are merged instead, with
       junction areas and perimeters averaged so that the totals stay, and
       the merged netlist is compared with the unmerged one at one delay
       point within 0.5%.
     - ``make check-merge`` in every CI run, and ``tests/netlist.test`` for
       the merge.
   * - R18
     - The slew term read past the Liberty's index on a normal ring: P3
       driven through the delay bench's largest capacitor, with its buf_4
       on a drooped VCCD node, has an OUT edge past the last index_1 point,
       and at a VCCD overvoltage buf_4's own edge lies below the first.
     - high
     - The map holds buf_4's own OUT and OE_N transition of every edge at
       every point (``ARC_EDGE_pin_transition_ns``), and
       ``::gopad::map::slew_term`` takes the term against that edge at the
       same droop, exactly zero for a pin given as ``-``. P3 is driven
       through 0.3 pF, near the middle of index_1. The ring step stops,
       naming the pad and pin, on an input transition outside index_1.
       Not built: the first index_1 point driven by
       sky130_fd_sc_hd__buf_8 (``plan:bench:first_point_buf_8`` in
       ``signoff/pending``), so a pad given a transition at a VCCD
       overvoltage still fails its lookup.
     - ``tests/map.test`` (map-7.1 at -10% VCCD droop, 7.2, 7.2b, 7.4,
       8.1 for a swapped disable pair); ``tests/ring.test`` (ring-6.1,
       6.2); ``make check-ring`` on P3 in every CI run.
   * - R19
     - A supply file with one transition a line could not describe a
       gpiov2, and the ring's files left arcs without a voltage line.
     - high
     - ``lib/supplies.tcl`` reads voltage lines (per instance with ``*``,
       or per arc and edge) apart from pin lines, and the ring writes a
       voltage line for every arc and edge of every pad, the static
       averages of the same transient where an arc does not switch, marked
       ``# static``. Pin lines carry an edge column (B32).
     - ``tests/supplies.test`` (a ``*``-only file, a file with one arc
       missing); ``tests/ring.test`` (ring-7.2b); ``make check-ring``,
       which reads every supply file of the CI ring.
   * - R20
     - Nothing compared the written SDF value by value, and OE_N never
       switched in the ring.
     - high
     - The ring has an enable pattern whose enables and disables are
       measured as the map measures them, and ``make check-ring`` compares
       them with the map. Not built: the SDF writer and its read-back
       check (``plan:sdf``).
     - ``make check-ring`` on the enable pattern of every CI run.
   * - R21
     - The ring and the input map would have pushed CI past 45 minutes,
       because the droop_sign fault needed them before signoff started.
     - high
     - The droop_sign fault runs the unseen check on a map sample and its
       unseen rows committed in ``map/``, so its fault copy needs nothing
       from the second build. The ring is one deck a pattern, each started
       ahead of every other deck of the second build (a ``first`` mark in
       ``lib/pool.tcl``) and saving only the nodes its measures read.
       signoff runs one configuration a CI corner, side by side. The input
       map is not built yet (``plan:map``).
     - The wall time and core-seconds that ``make check`` prints;
       ``tests/pool.test`` (pool-2.9b); ``tests/faults.test`` (faults-5.1
       to 5.6).
   * - R22
     - The strict number test of the map took ``010``, which Tcl 8.6
       arithmetic reads as octal 8, so a load of ``010`` read as 8 pF; ``08``
       gave a raw Tcl message, ``1e-400`` read as 0.0 and a limits line of
       ``010`` read as 8. Elsewhere ``string is double`` let NaN, Inf,
       hexadecimal and padded fields through.
     - high
     - One reader, ``lib/read.tcl``, reads every number of a result table,
       map, measure file, Liberty value, limits file and numeric option. It
       keeps a plain decimal pattern, converts with ``scan %g`` (``010`` is
       10), refuses a value that overflows to infinity and a non-zero value
       that underflows to zero, and names the file, line and column. Its
       table reader refuses a last line cut short, a row of the wrong
       length, a repeated key, a missing or repeated column and NUL bytes,
       and one option parser serves ``./gopad`` and every check.
     - ``tests/read.test`` (``010``, ``08``, ``0b101``, ``0o17``,
       ``1e-400``, ``1e400``, NaN, Inf, blanks, cut and repeated rows);
       ``tests/map.test`` (map-6.1 to 6.9); ``tests/cli.test``;
       ``tools/probe_inputs.tcl``, whose counts on the CI build are given
       below under B15.

Cases of the second review
--------------------------

The second review found these cases by reading the plan. Each was checked
against this first slice where a short run could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The PAD tables index the external load while PAD also carries its
       own capacitance, so an STA tool reads the tables at a load too high
       by that capacitance. Held: in the CI run of 1266285, OpenSTA with
       the whole 12 pF on PAD read the fall transition 9.8% and the fall
       delay 3.9% high at 25 C (``make check-sta-load``).
     - high
     - Open, a ``tool:`` row in ``signoff/pending``. The first slice put
       PAD's own capacitance into each PAD table's index_2. On the extracted
       netlist PAD holds about 2.03 pF (CI run of 1266285), and signoff,
       which places index_2 outside PAD, found the OUT to PAD fall
       transition off between the 12 and 20 pF points (see B10). The
       tables now index the load outside PAD, as the plan states, and
       OpenSTA must be given the board load less PAD's capacitance.
     - ``lib/check/sta_load.tcl`` (``make check-sta-load``), which reads
       OpenSTA at the board load less PAD's capacitance and reports the
       whole-load figures, and its tests; ``tests/liberty.test`` for the
       written index.
   * - S2
     - The plain schematic netlist misses the kit median, and no extraction
       step is planned. Held: in the fresh-clone CI run of da31090 (plain
       netlist, loads of 5, 12, 20 and 30 pF) the corner median was 24.24%
       against 25%, and the disable class alone 37.84%, so it was left
       out.
     - high
     - Fixed by characterising on the kit's extracted layout with fingers
       merged, at about the plain netlist's run time (``reports/extraction.md``
       gives the costs). The disable arc is back in the Liberty, and every
       class is held to 10%. ``reports/ci.md`` gives the medians of the last
       CI run.
     - ``lib/check/kit.tcl`` in every CI run; ``make check-pending``, which
       fails while a ``left_out:`` row names a part that the build kept.
   * - S3
     - The SDF would replace slew-dependent Liberty delays with delays for
       buf_4's natural edge.
     - high
     - Not built yet. The rule is in the ``plan:sdf`` row: the supply file
       gives OUT and OE_N transitions.
     - Not built yet (``plan:sdf``).
   * - S4
     - Input paths get no droop model, and xres4v2 has an empty map.
     - high
     - The map of gpiov2 is written without PAD to IN and PAD to IN_H,
       because those arcs are not built. The rule stays in the ``plan:map``
       row.
     - Not built yet (``plan:map``, ``plan:arc:PAD_IN``,
       ``plan:arc:PAD_IN_H``).
   * - S5
     - The supply file's averages have no time window.
     - medium
     - Not built yet. The rule is in the ``plan:sdf`` row: averages over
       each edge's input-to-output window, per edge.
     - Not built yet (``plan:sdf``).
   * - S6
     - The map alone exceeds its CI budget, and the direct runs had no
       budget.
     - high
     - A map deck holds the three VCCD points of one load and VDDIO droop,
       so its set-up is paid once, and the map and unseen decks go into the
       build's one pool. The map step writes the core-seconds of every deck
       and point, the unseen runs included.
     - The core-second lines of the build in ``make check``;
       ``build/results/gpiov2/tt_150C_1v80_3v30/map_costs.tsv`` and the
       map report.

Findings of the first build
---------------------------

These came up while the first slice was built and run. Each names the run
that showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The disable delay with a 100 ps step missed the 1% share of a 10 ps
       step at drive 1 and 12 pF, because the driver's rail current falls
       within a few tenths of a nanosecond and the OE_N edge is fast. The
       runs that showed it were not recorded, so no figure is given.
     - high
     - The delay deck holds a source with a corner every 10 ps from each
       disable edge until the driver has let go, and every deck uses Gear's
       method, because those corners stalled the trapezoidal step.
     - ``lib/check/timestep.tcl`` (``make check-timestep``) in every CI run.
   * - B2
     - buf_4 with a capacitor on its output pulls up about 2.5 times slower
       than it pulls down (0.24 pF: 0.67 ns rising, 0.28 ns falling), so one
       capacitor cannot give both edges the same span of pin transitions.
     - medium
     - Not fixed. Falling OUT and OE_N transitions reach 0.59 ns in the CI
       grid, and the README says so.
     - The delay tables of the CI build.
   * - B3
     - signoff's logic check judges the three-state PAD through a pull that
       it sizes with the vector step, and PAD, with its ESD, input stage and
       wiring, cannot follow the pull within one step. In the fresh-clone CI
       run of e818a04 PAD stood at 3.442 and 3.064 V after a 20.7 ns step at
       25 C, and at 3.428 and 3.055 V after 27.6 ns at 150 C, when it was to
       follow a pull to each rail (signoff's ``logic`` items).
     - medium
     - A ``tool:`` row in ``signoff/pending``; ``lib/check/three_state.tcl``
       stands in with the kit header's 1 kohm pull after every disable edge.
     - ``make check-three-state`` in every CI run.
   * - B4
     - A direct capacitance run with a straight ramp of the same 20-80%
       transition did not agree with the buf_4-driven run on OUT and OE_N
       falling, because the buf_4 edge ends in a slower tail during which
       the first stage takes Miller charge. The runs that showed it were not
       recorded, so no figure is given.
     - medium
     - The direct run replays the characterisation edge's shape from an
       ideal source, over the same window.
     - ``make check-capacitance`` in every CI run.
   * - B5
     - signoff's arcs check judged only the arcs that its input sequences
       show and said nothing of the others: with a seven-step ``vectors``
       list it judged the falling OUT to PAD edge alone, and no run judged
       an enable arc. The same holds in the fresh-clone CI run of e818a04,
       whose arcs items name only OUT to PAD fall at each corner.
     - high
     - ``lib/check/arcs.tcl`` reads the judged tables from signoff's items
       and compares every other edge of the written Liberty with the direct
       runs at a grid point and a point between.
     - ``make check-arcs`` in every CI run, and ``tests/check_arcs.test``.
   * - B6
     - Error lines of ngspice never voided a run. The pool's log scan wrote
       ``\b``, which in Tcl's regular expressions is a backspace, not a word
       boundary, so ``Error: ...`` lines passed. It showed when the netlist
       step's operating point printed ``Error: RHS "v(pad)" invalid`` and
       its measure reader, not the log scan, stopped it.
     - high
     - The scan uses ``\y``.
     - ``tests/pool.test`` (pool-1.5).
   * - B7
     - With ``.option klu`` the direct capacitance deck stopped at its first
       time point (``Timestep too small; initial timepoint``) while the same
       deck without KLU ran. There every pin hung from an ideal source
       through a zero-volt sense source.
     - high
     - A pin driven by an ideal source has the source on the pin, and the
       charge meter reads the source's own current. The comparison of the
       rewritten deck with the old deck run without KLU was not recorded
       with its run, so its figure is not given.
     - ``tests/bench.test`` (bench-3.6, the meter of a source on the pin
       with KLU against a hand calculation); ``make check-capacitance``.
   * - B8
     - Magic wrote the pad's ``.ext`` files beside the kit's ``.mag`` files,
       inside the kit folder, when no extraction path was set.
     - high
     - ``lib/netlist/extract.tcl`` sets the extraction path to its work
       folder, and the step fails unless the top cell's ``.ext`` lies there.
       The files written into the kit folder were deleted.
     - The netlist step of every build.
   * - B9
     - On the extracted netlist at 30 pF the driver's VDDIO current 0.9 ns
       after the 1 kohm pull came on was 1.64 mA against the 3.23 mA that
       the pull draws, so a disable's 10% threshold would have been taken
       from a current that had not settled. The delay bench stopped on its
       own check of that current.
     - high
     - The pull comes on 1 + 0.15 x load ns before each disable edge (5.5 ns
       at 30 pF), and the delay bench spaces its events 6 + 0.45 x load ns
       apart.
     - The check of the rail current before every disable edge in
       ``bench::delay_rows``; ``tests/bench.test`` (bench-1.4).
   * - B10
     - With PAD's own capacitance in each PAD table's load index, signoff's
       arcs check on the extracted netlist failed the OUT to PAD fall
       transition between the 12 and 20 pF points, by more than the
       bound. signoff places index_2 outside PAD, so it simulated PAD's own
       capacitance more than the point means. The signoff run that showed
       it was not recorded with its commit, so its figures are not
       given.
     - high
     - The tables index the load outside PAD. OpenSTA, which adds PAD's
       own capacitance to the net, is then read with the board load less
       that capacitance, and ``signoff/pending`` keeps the conflict open as
       a ``tool:`` row.
     - signoff's ``arcs`` check in every CI run; ``make check-sta-load``.
   * - B11
     - The map's PAD transitions bend with load more than a straight line
       between 5, 12 and 30 pF follows. With those three loads the unseen
       points found the PAD transitions within the 5% bound but above the 3%
       share that the plan gives interpolation. The runs with three loads
       were not recorded with their commit, so their figures are not
       given.
     - high
     - The ``ci`` load axis is 5, 9, 12, 20 and 30 pF (45 points). In the
       CI run of 143fa41 the unseen points then gave at most 1.70% (the
       enable rise transition at u1) and every delay within 1.04%
       (``reports/map.md``).
     - ``make check-unseen`` in every CI run, whose report states the
       largest error against the 3% share.
   * - B12
     - The delay bench's fixed spacing let PAD start an edge, or meet a
       pull, before it had settled, because the pull of each disable edge
       came on during the tail of the edge before it. The CI build of
       143fa41 was compared with a side build of the old spacing that was
       not recorded with its commit, so the size of the move is not given
       here. Every reference shared the spacing, so no check saw it.
     - high
     - Each delay, map and unseen run reads PAD before every edge and before
       each pull comes on, and stops unless PAD lies within 1% of VDDIO of
       its rail and moved less than 0.5% in the last 0.5 ns before a
       disable edge. Runs with that check found the old spacing at
       25 C off the low rail when the pull-up came on, and at 150 C off
       before the OUT edges; those side runs were not recorded with their
       commit, so their figures are not given. Each corner now
       gives two stretch factors (``corners.tcl``): 1.0 and 1.3 at 25 C,
       1.5 and 2.0 at 150 C, the least tried with which every check held
       at 5 and 30 pF.
     - ``bench::settle_check`` in every delay, map and unseen run of the CI
       build; ``tests/bench.test`` (bench-2.5.1 to 2.5.8, just past and
       just inside each limit in both senses, at a drooped VDDIO, and the
       stretch factors).
   * - B13
     - The Miller part of a falling edge reads close to zero for most core
       pins (OUT at 25 C: 2.530 fF rising, 0.126 fF falling, in the CI run
       of 143fa41, ``reports/capacitance.md``), while the charge of a state
       change is
       the same both ways. The driving gate settles the pin within 1%
       before the first stage's output has finished its rising swing, so
       most of that charge flows after the window and is reported as
       later charge.
     - low
     - None to the method, which integrates to the pin's settling, as the
       delay that the gate sees depends only on the charge it moves during
       its own edge. The capacitance report gives both edges of every pin.
     - ``reports/capacitance.md``.
   * - B14
     - Magic writes the coupling capacitors of two extractions of the same
       layout in different orders and with one zero capacitor more or less
       (7376 and 7377 dropped in two runs), so two builds are not byte for
       byte the same. The Liberty figures of the two builds differed by at
       most 1e-5 relative.
     - low
     - The committed Liberty samples are compared within the ``rebuilt``
       check's 1%, which holds that difference.
     - signoff's ``rebuilt`` check in every CI run.

Findings of the input repair
----------------------------

These came from a probe of the checks with bad inputs against main at
e818a04 (254 attempts against ``./gopad``, the map and the eight checks), and
from the runs of the repair that followed. Each names the run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B15
     - Checks passed on numbers that are not: a limit of ``Inf`` printed a
       bound of inf% and passed, ``0x64`` was read as 100%, a ``cell_rise``
       of ``Inf`` or ``0x5`` passed the kit check, a capacitance row of
       ``Inf``, ``1e400`` or ``"0.00518 "`` passed, and 32 of the 254
       attempts ended in a raw Tcl message with no file or line.
     - high
     - The one reader of R22, in every check, reader and report tool.
     - ``tests/read.test`` and the input tests of each check;
       ``tools/probe_inputs.tcl`` (counts under B27).
   * - B16
     - Checks passed with rows missing: the time-step check with 1 of its
       6 rows, a repeated row, a cut last field or the same file on both
       sides; the three-state check with 1 of its 2 rows and a pull of
       ``Inf``, 0 or -1000 ohm; the arcs check without the fall "between"
       row; the capacitance check with a core pin missing from both files;
       the unseen check with a map cut at a plane of its grid.
     - high
     - Each check takes the set of rows it must see from the grid
       (``--grid``) and the pad description (``--pad``), and
       ``check::complete`` fails on a missing, repeated or unknown row. The
       unseen check wants the map's axes to be exactly the grid's.
     - ``tests/check_timestep.test``, ``check_three_state.test``,
       ``check_arcs.test``, ``check_capacitance.test``,
       ``check_unseen.test``.
   * - B17
     - The arcs check keyed signoff's items by kind, arc and edge only, so
       tt_025C items of OUT fall, one failed and one skipped, marked OUT
       fall as judged at tt_150C too.
     - high
     - An item counts only at its own corner and only when it passed, at
       the grid point and the point between; an edge that signoff ran and
       did not pass goes to the direct runs. A repeated item fails.
     - ``tests/check_arcs.test`` with ``tests/cases/arcs/report_corner.json``
       and ``report_repeat.json``.
   * - B18
     - The pending check passed an empty file, a cut file, 5 of its 22 rows
       and a file holding NUL bytes. A ``tool:`` row skipped the test for a
       waived accuracy gate, its stand-in was found as a substring of the
       Makefile (a comment served), and a left-out median of NaN passed.
     - high
     - The waived-gate test reads every row. A ``tool:`` row names a make
       target, which must be one that ``make check`` runs, found by reading
       the Makefile's rules. A table of the design's parts, each with the
       rule that tells whether it is built, demands a row for every part
       not built and refuses a ``plan:`` row for a part that is.
     - ``tests/pending.test``.
   * - B19
     - ``./gopad costs --grid full`` started its runs, ``./gopad netlist
       extra`` started Magic, a repeated option took its last value, and
       ``./gopad build --steps liberty --pins NOPE`` exited 0.
     - medium
     - One option parser; every option and value is checked against the
       grid, the steps and the pad description before a tool starts, and a
       bad command line exits with status 2.
     - ``tests/cli.test``, which runs each bad command line with stand-in
       tools first on the PATH and fails if one of them starts.
   * - B20
     - ``tests/table.test`` built its tables from a bilinear function, so a
       lookup that always took index_2's first interval passed all 29 of its
       cases.
     - high
     - The test table fits no plane and its corner values all differ; every
       case is worked by hand, off the grid in both axes, in the last
       interval of each axis and in index_2's second interval.
     - ``tests/table.test``; the fault ``index_2_first_interval``
       (``tests/faults/index_2_first_interval.patch``), which must fail eight
       of its cases in ``tests/faults.test`` and in signoff's ``faults``
       check.
   * - B21
     - The grid point of the direct runs was the characterisation deck
       again, at the same load, drive, step and netlist, so its error was
       zero by construction, and no direct point lay in the last interval
       of an axis.
     - high
     - The direct runs are a second bench (``decks/edge.sp``): one edge a
       transient, each from its own operating point with PAD at its rail,
       at the grid point (0.24 pF drive, 12 pF) and at a point in the last
       interval of both axes (0.37 pF, 25 pF), for every arc and edge at
       both corners.
     - ``make check-arcs`` and ``make check-disable``;
       ``tests/bench.test`` for the edge deck; ``make bench-gap`` for the
       table in ``reports/ci.md``.
   * - B22
     - Figures in the README and in this file cited "a side run" or "local
       runs" without naming the run, and one (every unseen delay within
       0.97%) differed from the CI run of 143fa41, which gave 1.04%.
     - low
     - Every figure names the run that made it, or was removed.
     - Reading of both files in this change.
   * - B23
     - On a fresh clone with nothing in the environment but ``PATH`` and
       ``HOME``, ``./gopad run`` stopped within a second: the kit's
       ``sky130A.magicrc`` looked for its technology file under
       ``$HOME/.ciel/``, because ``./gopad`` kept its ``PDK_ROOT`` default to
       itself. The Makefile exported it, so ``make check`` hid the fault.
     - high
     - ``./gopad`` puts its ``PDK_ROOT`` and ``PDK`` defaults into its own
       environment at start-up, so every tool it starts inherits them.
     - ``tests/cli.test`` (cli-3.1 starts the netlist step's Magic with
       ``PDK_ROOT`` unset; cli-3.2 shows the same call fail without the
       start-up).
   * - B24
     - PAD's capacitance deck drove PAD with a 0.1 ns ramp and integrated
       until PAD settled 0.165 ns later, so the charge behind PAD's wiring
       resistance was left out: the Liberty held 1.646 pF rising at 25 C
       against about 2.03 pF with the later charge. The direct run replayed
       the same edge and window and agreed within 0.2%.
     - high
     - PAD is driven with an edge as slow as the delay tables' own OUT to
       PAD transition at the middle drive and load, and the window ends
       when the charge has settled within 0.1% of the edge's charge. A
       second method on the same netlist, the small-signal capacitance at
       10 MHz averaged over 34 DC biases across the swing
       (``decks/pad_ac.sp``), must agree within the specification's 3% or
       0.5 fF.
     - ``lib/check/pad_ac.tcl`` in ``make check-capacitance`` at both
       corners; ``tests/check_pad_ac.test``.
   * - B25
     - ``lib/build.tcl`` sourced ``lib/check/kit.tcl`` for the Liberty
       step's kit gate and read the limits file itself, and its
       ``class_arc`` was the inverse of the check's ``arc_class``.
     - medium
     - The kit comparison is a module of ``lib/`` (``lib/compare.tcl``)
       that the kit gate and ``lib/check/kit.tcl`` both call; the gate reads
       its bound through the one limits reader.
     - ``tests/compare.test``, which also fails if a file of ``lib/``
       sources or calls check code. The Liberty written from the results of
       the CI run of e818a04 was byte for byte the same before and after
       the move.
   * - B26
     - The map-bench check (``make check-map-bench``) agreed to 0.00 ps on
       every value in the fresh-clone CI run of e818a04, because the map
       deck's nominal point and the delay deck of drive 0 at the same load
       are the same circuit: buf_4's input is its control wave times VCCD,
       which at nominal VCCD equals the delay deck's 1.8 V PWL source (seen
       by comparing their ``deck.sp`` files).
     - medium
     - Open. The check is kept and described as what it is, a check of the
       map file's writing and lookup. The map's second simulations are the
       unseen points, which lie on no grid value of any axis.
     - ``make check-map-bench`` (file and lookup only); ``make
       check-unseen``.
   * - B27
     - ``tools/probe_inputs.tcl`` (NaN, Inf, ``1e400``, hexadecimal,
       blanks, a cut row, a missing row, a repeated row and an empty file,
       against 16 checks and readers) found, on the build of the CI run of
       e818a04 with the repair half done, a second ``cell_rise`` table in
       one timing group read without a word, an arc with no ``cell_rise``
       table passing the kit check, a repeated signoff item, a repeated
       direct row and a NaN in a column no check read (``drive`` of the
       OpenSTA load check's delay table, ``drive_pf`` of the direct table).
     - medium
     - The Liberty reader refuses a second table of one name in a timing
       group, the kit check wants every delay and transition table of each
       arc, and the arcs, OpenSTA load and PAD small-signal checks read
       their tables whole, with their keys.
     - ``tests/check_kit.test`` (input-8b, 8c), ``check_arcs.test``
       (1.6b, 4.5), ``check_sta_load.test`` (3.1, 3.2),
       ``check_pad_ac.test`` (input-12b). On the build of the CI run of
       1266285 the probe gave 224 clear errors, no unclear one and 10
       silent passes, each of a row or field that the check does not read
       (a delay table of the Liberty for the capacitance check, a PAD
       direct row for the small-signal check, a 30 pF row for the OpenSTA
       load check, the cell name and a capacitance item of signoff's
       report for the arcs check, a blank in the whitespace-separated
       measure file, and a direct row for the Liberty step).
   * - B28
     - The edge bench found the delay bench's disable delays short at its
       grid point (drive 0.24 pF, 12 pF): -3.10% and -4.07% at 25 C, and
       -3.08% and -7.35% at 150 C for PAD low and high before the edge, so
       ``make check-arcs`` failed at 150 C (side run of ``./gopad build
       --steps direct`` at 06b5875 against the delay results of the CI run
       of e818a04). The gates of two segments of the output driver
       (``pu_h_n[2]``, ``pu_h_n[3]`` and ``pd_h[2]``, ``pd_h[3]`` of
       sky130_fd_io__gpio_odrvrv2) settle with a time constant near 50 ns
       at 150 C, so 22.8 ns after the edge before it the driver's rail
       current and PAD's level under the pull were not yet those of the
       settled state, and the 10% threshold of the disable moved. The
       settle rule of B12 (0.5% of VDDIO in 0.5 ns) cannot see such a
       tail.
     - high
     - Each corner gives a least spacing before a disable edge
       (``settle_ns``): 100 ns at 25 C and 175 ns at 150 C, the least of
       30, 50, 75, 100 and 150 ns and of 125, 150, 175, 200 and 250 ns with
       which both disable delays agreed with the edge bench within 0.5% at
       5, 12 and 30 pF (side runs at c61bcbf). Before each disable edge the
       delay and map decks compare the driver's rail current and PAD's drop
       from its rail with an ``op`` of the same state, and stop the run
       beyond 1.5%; the old spacing at 150 C stops on it (side run at
       051b01e: the VDDIO current 2.01% off at 5 pF).
     - ``bench::hold_check`` in every delay, map and unseen run;
       ``tests/bench.test`` (bench-2.8.1 to 2.9.3, 5.6, 5.7); ``make
       check-arcs`` and ``make check-disable``; the bench gap in
       ``reports/ci.md``.
   * - B29
     - signoff's fault copies ran on what was built when signoff started,
       while the held and direct capacitance decks still ran in the second
       build beside it. In the fresh-clone CI run of 1266285 ``faults``
       passed 1 of its 3 items: ``pf_as_ff`` failed without its fault
       ("capacitance.tsv has no direct rows") and the build of
       ``out_gate_length`` stopped ("OUT rise (gate) has a switching row and
       no held row").
     - high
     - ``make check``'s first build, which ends before signoff starts, runs
       every capacitance deck (``LIBERTY_STEPS`` in the Makefile), and the
       second build beside signoff runs only decks that no fault copy
       reads.
     - signoff's ``faults`` check of the fresh-clone CI run of ec61e4b, 3 of
       3 items passed.
   * - B30
     - The edge bench found the delay bench's enable fall delay -0.94% at
       25 C and -0.69% at 150 C from its own at the grid point (drive 0.24
       pF, 12 pF; the CI run of 1266285). The delay bench's enable fall
       comes 8.5 ns after its disable edge, while the edge bench starts it
       from an operating point. Delay decks of that point at 25 C with the
       enable 100, 400 and 1500 ns after the disable (side runs of a copy of
       45f6043) gave 5.80890, 5.81391 and 5.81914 ns against 5.79660 ns at
       8.5 ns and the edge bench's 5.85188 ns, so the gap shrinks over
       microseconds. At 400 ns the nodes inside the off transistor stacks
       of the output latch (sky130_fd_io__com_cclat), the weak pull-down
       and the strong pull-up pre-drivers still held the charge of the last
       edge (for example 1.82 V against 0.03 V, and -0.17 V against 0.09 V,
       at the operating point), because only leakage moves them.
     - medium
     - Open. Both states are real: the Liberty holds the enable of a pad
       disabled a few ns before, the edge bench that of a pad disabled long
       enough for leakage to settle its stacks. The gap is a fifth of the
       bound and is reported, not removed. The ring's enable pattern will
       show which state its spacing gives. The enable rise was not studied
       after a disable, because the delay bench measures it from the
       operating point.
     - The bench gap in ``reports/ci.md``, written by ``make bench-gap`` on
       every CI run.
   * - B31
     - ``signoff/pending`` had no row for the first index_1 point driven by
       sky130_fd_sc_hd__buf_8 (R18), which is not built, and its ring row
       described a four-pad ring where the plan has six pads in four
       pattern decks (found by reading the list against the plan).
     - low
     - The parts table of ``lib/check/pending.tcl`` gains
       ``plan:bench:first_point_buf_8``, built when the ``ci`` grid of
       ``corners.tcl`` names a ``first_driver``, and the list gains its row.
       The ring, SDF and droop_sign rows say what the plan builds. A project
       file that the parts rules read (``lib/build.tcl``,
       ``corners.tcl``) and that is missing now fails the check instead of
       counting its parts as not built.
     - ``tests/pending.test`` (5.1, 5.3, 5.9b) and ``make check-pending``.
   * - B32
     - A supply file's pin line gave one transition a pin. OE_N's enables
       read its falling edge and its disables its rising edge, and a pin
       slowed by a capacitor rises and falls at different rates (P3's OUT
       at 0.870 and 0.469 ns in the together pattern of the first ring
       run, a side run of 4ef3ae2), so no one value served every arc.
     - medium
     - A pin line carries the pin's own edge (``rise``, ``fall`` or
       ``*``) before its transition. An arc reads the edge that drives
       it: OUT's for OUT to PAD, OE_N's fall for an enable and its rise
       for a disable, PAD's for PAD to IN.
     - ``tests/supplies.test``; ``tests/ring.test`` (ring-7.1, 7.2,
       7.2b).
   * - B33
     - An operating point of the six-pad ring costs minutes of one core.
       A deck with an ``op`` before a 0.5 ns transient (two operating
       points) took 587 core-seconds in a probe of the decks of 0bd8579, and
       the together pattern with that ``op`` 645 core-seconds.
     - medium
     - The decks run no ``op`` of their own. Thresholds come from each
       pad's rails at the transient's first point, which is its operating
       point, and the swing of each buf_4 input is the static VCCD of its
       node from the chain and its sink, which the pads' own current moves
       by well under a millivolt.
     - ``tests/ring.test`` (ring-4.1 to 4.3) and the cost of each deck in
       ``build/ring/costs.tsv`` of every CI run.
   * - B34
     - A six-pad deck holds about 3.8 GB of memory whether it saves every
       node or only the 36 vectors that its measures read (3.7 to 3.9 GB
       in the side run of 4ef3ae2), because the memory is the circuit, not
       the waveforms. Four ring decks at once hold about 15 GB.
     - medium
     - The decks save only what they read, as planned, and the pool runs
       at most four jobs marked heavy at once (``heavy_limit`` in
       ``lib/pool.tcl``), which every ring deck is. In the CI run of
       617e504, four ring decks beside the rest of the second build left
       about 1 GB of 23 GB free. A machine with less memory needs a lower
       limit.
     - ``tests/pool.test`` (pool-2.9c). The memory of the decks is not
       measured by CI.
   * - B35
     - The enable pattern with the delay bench's whole sequence, OUT edges
       included, needed 939 ns of transient for four interleaved pads,
       because each pad's two OUT edges before its high disable need a
       free window of twice their spacing.
     - medium
     - The enable pattern leaves out the OUT edges before the high
       disable, which the single, together and staggered patterns cover.
       The disable still comes the bench's 175 ns after the enable, and
       the low enable 8.5 ns after the high disable, as in the map. The
       four pads' transient was 455.5 ns, and its deck alone took 2072 s
       of wall time in the CI run of 617e504, where every other deck of
       the second build had ended within about 22 minutes, so it set the
       build's wall time (42.3 minutes in all). The pattern is now two
       decks of two pads each (399 and 402.5 ns).
     - ``tests/ring.test`` (ring-3.4 to 3.6); ``tests/build.test``
       (build-7.13c).
   * - B36
     - The unseen check refused every map built after the map file gained
       buf_4's own edge (``ARC_EDGE_pin_transition_ns``), because no
       unseen row checked those columns.
     - high
     - The unseen check leaves those columns out and names them in its
       report. Open: the unseen runs measure buf_4's edge but
       ``build::unseen_collect`` does not keep it, so the map's own edges
       are not compared at the unseen points.
     - ``tests/check_unseen.test`` (unseen-9.1).
   * - B37
     - The slew term failed at zero VCCD droop: the map's own OUT edge at
       nominal supply (0.118609 ns) lay below the Liberty's first index_1
       point (0.11861 ns), the same buf_4 edge measured in another deck
       (CI build of ec61e4b). The static prediction of P3 then stopped
       the ring check.
     - medium
     - A map edge within 1e-4 of an index end is read at that end. A pad
       given a transition at a VCCD overvoltage still fails its lookup
       until the first index point is driven by buf_8 (R18).
     - ``tests/map.test`` (map-7.2b).
   * - B38
     - A comment inside a grid of ``corners.tcl`` is read as words of the
       grid's dict, so a comment of an odd number of words makes the grid
       unreadable. The map's block has a comment whose words are read as
       keys today.
     - low
     - The ring's readers drop comment lines of the ring block. Open for
       the map block.
     - ``tests/check_ring.test``.
   * - B39
     - The ring's own guard before each disable, a drift of the driver's
       rail current of less than 1.5% over the last half of the pull's
       lead, stopped the first ring run at P3's disable from high (1.91%;
       side run of 4ef3ae2). It measured the pull's own settling after it
       came on, which the map's disable edges see too, not the slow tail
       of the driver that the delay bench's hold check looks for.
     - medium
     - The guard is removed. Each pad keeps the bench's spacing before its
       disables (``settle_ns``), and a driver that had not settled would
       show as a short disable in the ring check itself, as it did in the
       delay bench (B28). In that run every disable of the enable pattern
       lay within 1.59% of the map.
     - ``make check-ring`` on the enable pattern of every CI run.
   * - B40
     - With the droop_sign fault the ring check stopped on P3 instead of
       failing on a value: at the reversed droop P3's VCCD is 4% over
       nominal, buf_4's own edge there (0.1147 ns for OUT rising) is
       faster than the Liberty's first index_1 point (0.11861 ns), and the
       slew term's lookup left the table (side run of 4ef3ae2).
     - medium
     - The ring check lists a delay whose slew term needs a map edge
       outside index_1 as not predicted, fails on it and still judges
       every other delay. ``make check-ring-fault`` then sees the fault
       caught on values (16 of the 30 predicted delays missed, worst
       -11.89%, in that run) and lists P3's 10 delays as a known miss. The
       fix is R18's first index point driven by buf_8, which is not built
       (``plan:bench:first_point_buf_8``).
     - ``tests/check_ring.test`` (ring-4.13, 4.13b); ``make
       check-ring-fault`` in every CI run.
   * - B41
     - The 100 ps step missed a core pin's settling dip, so the window ended
       early and DM[1] rising read 10.5% low.
     - high
     - Corners every 20 ps for 0.8 ns after each core-pin edge.
     - ``make check-capacitance-step`` at both corners.
