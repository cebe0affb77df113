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
     - The delay bench of the CI build; ``lib/check/arcs.tcl`` and its tests.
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
       ``make check-capacitance``.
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
     - The CI load axis is 5, 12 and 30 pF.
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
       drives an ideal ramp of the same 20-80% transition over the same
       window. Charge is taken from a charge meter inside the deck, with a
       10 ps step, because the ``integ`` measure on a 100 ps step was 1 to 3%
       off on a plain 5 fF capacitor.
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
       arc class. No bound is widened.
     - ``lib/check/kit.tcl`` in every CI run (see ``reports/ci.md`` for the
       measured median).
   * - R13
     - The kit's load index includes the PAD pin's own capacitance.
     - medium
     - The kit check reads the kit's tables at our external load plus the
       kit's PAD capacitance and says so in its output.
     - ``tests/check_kit.test`` has a case that fails when the offset is
       dropped.
