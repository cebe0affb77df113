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
       after every disable edge.
   * - R3
     - ``make check`` did not fit 100 core-minutes on two cores.
     - high
     - Budgets in core-minutes; the CI sample is gpiov2 only; every step
       prints its core-seconds through ``tools/timed``.
     - The core-second table that ``make check`` prints at its end.
   * - R4
     - Fault copies repeated heavy steps.
     - high
     - ``pf_as_ff`` rebuilds only the Liberty from built results and fails
       ``make check-capacitance``. The Liberty step's own kit comparison
       takes PAD's capacitance from the results, because the PAD load index
       holds it, so that the written slip reaches the capacitance check.
     - signoff's ``faults`` check of the CI build. ``out_gate_length`` and
       ``droop_sign`` are not built yet.
   * - R5
     - The droop-sign fault crashed on a grid edge instead of failing on a
       value.
     - high
     - Not built yet: the map, its axes and the ring come later.
     - Not built yet (``plan:map``, ``plan:ring``).
   * - R6
     - The 150 C corner had no gate.
     - high
     - CI is to build gpiov2 at 150 C as well.
     - Not built yet (``plan:corner:tt_150C_1v80_3v30``).
   * - R7
     - A straight line in load misses the driver's knee near 12 pF.
     - high
     - The CI load axis is 5, 12, 20 and 30 pF. With 5, 12 and 30 pF only,
       signoff's arcs check found the OUT to PAD fall transition at 21 pF
       6.8% above the table's straight line from 12 to 30 pF, so the grid
       gained a point at 20 pF.
     - signoff's ``arcs`` check at grid points and between points.
   * - R8
     - buf_4 alone gives pin transitions of 0.04 to 0.13 ns only.
     - medium
     - A capacitor between the gate and the pin sets the pin transition.
       buf_4 pulls up about 2.5 times slower than it pulls down, so one
       capacitor gives rising OUT and OE_N transitions up to 1.43 ns and
       falling ones only up to 0.58 ns (``corners.tcl``, drive 0, 0.24 and
       0.53 pF).
     - The delay tables of the CI build. Falling pin transitions above
       0.58 ns lie outside the tables (see the README's limits).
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
     - ``lib/check/capacitance.tcl`` on the CI build. FILT_IN_H of xres4v2 is
       not built yet.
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
     - The kit check runs from the first landing and prints the median per
       arc class. No bound is widened. An arc class whose median misses is
       left out of the written Liberty and listed with its error; the
       corner goes too when what is left still misses (see case S2 below).
     - ``lib/check/kit.tcl`` in every CI run (``reports/ci.md`` gives the
       measured medians); ``tests/check_kit.test`` for a class just past
       the bound.
   * - R13
     - The kit's load index includes the PAD pin's own capacitance.
     - medium
     - Our PAD tables, like the kit's, index the external load plus PAD's own
       capacitance of the table's edge (see case S1). The kit check takes our
       PAD capacitance out of our index, reads the kit's tables at that
       external load plus the kit's PAD capacitance, and says so in its
       output.
     - ``tests/check_kit.test`` has a case that fails when the offset is
       dropped.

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
       by that capacitance. Held: OpenSTA 3.1.0 on the CI Liberty with
       5 pF on PAD looked the tables up at 5.4242 pF (rise) and 5.4545 pF
       (fall), and gave 2.8733 ns and 2.9824 ns delays and 0.9555 ns and
       1.0865 ns transitions, against 2.8406, 2.9403, 0.9261 and 1.0275 ns
       in the table at 5 pF. The fall transition is 5.7% high.
     - high
     - Fixed. Each PAD table's index_2 is the external load plus PAD's own
       rise or fall capacitance, so OpenSTA reads the table at the point
       that was simulated. signoff places index_2 as the external load, so
       it simulates about 0.44 pF more than the point means; a signoff run
       of the arcs check on such a Liberty (three loads, before the 20 pF
       point) passed every grid and bend item, the worst being the fall
       transition at the lightest load, 4.3% low.
     - ``lib/check/sta_load.tcl`` (``make check-sta-load``) and its tests;
       ``tests/liberty.test`` for the written index.
   * - S2
     - The plain schematic netlist misses the kit median, and no extraction
       step is planned. Held: a build with loads of 5, 12 and 30 pF gave a
       corner median of 25.50% against 25%; the disable class alone was
       37.04%, and 37.84% in the CI build with the 20 pF point.
     - high
     - The disable arc is left out of the Liberty and listed with its
       error, which leaves the corner at a median under 25%. A study of
       the extracted layout netlist (``reports/extraction.md``) brought
       OUT to PAD to a median error of 6.1%, at 4.5 times the run time.
       The same study found that finding R12's first extraction try had
       144 more size mismatches than R12 says.
     - ``lib/check/kit.tcl`` in every CI run; ``signoff/pending`` rows
       ``left_out:...`` and ``plan:netlist:extracted``.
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
     - Not built yet. The rule is in the ``plan:map`` row.
     - Not built yet (``plan:map``).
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
     - Not built yet for the map. Every step of this slice prints its
       core-seconds, direct runs included.
     - The core-second table of ``make check``; ``plan:map``.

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
     - The disable delay with a 100 ps step was 3.7% (PAD high) and 2.7%
       (PAD low) off a 10 ps step at drive 1 and 12 pF, because the
       driver's rail current falls within a few tenths of a nanosecond and
       the OE_N edge is fast (local runs of the first slice).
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
     - Not fixed. Falling OUT and OE_N transitions reach 0.58 ns in the CI
       grid, and the README says so.
     - The delay tables of the CI build.
   * - B3
     - signoff's logic check judges the three-state PAD through a pull that
       it sizes with the vector step, and PAD (about 0.6 pF with its ESD and
       input stage) reaches only a third of the swing in one step, with a
       9.3 ns step and with step_ns = 60 alike (signoff runs of the first
       slice).
     - medium
     - A ``tool:`` row in ``signoff/pending``; ``lib/check/three_state.tcl``
       stands in with the kit header's 1 kohm pull after every disable edge.
     - ``make check-three-state`` in every CI run.
   * - B4
     - A direct capacitance run with a straight ramp of the same 20-80%
       transition differed by up to 6% from the buf_4-driven run on OUT and
       OE_N falling, because the buf_4 edge ends in a slower tail during
       which the first stage takes Miller charge.
     - medium
     - The direct run replays the characterisation edge's shape from an
       ideal source, over the same window.
     - ``make check-capacitance`` in every CI run.
   * - B5
     - signoff's arcs check judged only the arcs that its input sequences
       show and said nothing of the others: with a seven-step ``vectors``
       list it judged the falling OUT to PAD edge alone, and no run judged
       an enable arc (signoff runs of the first slice).
     - high
     - ``lib/check/arcs.tcl`` reads the judged tables from signoff's items
       and compares every other edge of the written Liberty with the direct
       runs at a grid point and a point between.
     - ``make check-arcs`` in every CI run, and ``tests/check_arcs.test``.
