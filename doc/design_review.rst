=====================
MONARC design review
=====================

1 Scope
=======

The architecture was reviewed before any circuit was drawn. The reviewers
worked concrete cases through it by hand and reported only faults that they
could show with a failing case. A second review of the same plan added the
two pixel-line cases of section 3. The tables below keep each case, its
severity, the fix taken, and the run that covers it now. A run named here is
a ``signoff sim signoff/monarc.toml BENCH`` or a ``signoff run`` of the
schematic unless the row says otherwise.

2 First review
==============

The first review found the following cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow arrival edges (1 to 3 V/ns) and several inputs switching together
       shift the NOR4 and NAND4 switching point, so ``first`` beats the
       centre's replica by 30 to 90 ps at 1.2 V.
     - serious
     - Arrival driver with a regenerative threshold stage and four buffer
       inverters (about 30 ps edge at typical), stacks as two legs in
       reversed order, current-limited tree stages, replicas copied gate for
       gate, identical buffers on the four arbiter inputs.
     - ``skew`` bench at every corner on the extracted detectors;
       ``resolution`` and ``step`` rows. The 5 ps spread budget is not met
       (25.7 and 15.1 ps at typical), and each replica sits inside its
       tree's spread (design notes 5.2, 7.9, 13 and 14).
   * - R2
     - An unsigned skew budget lets the centre path lag and drops the
       model's hit rates below 97 and 95 %.
     - serious
     - The model carries the trees' delays by position and by the number
       of inputs together, and the replicas sit inside the trees' spread
       (R21).
     - ``skew`` bench (bias and margin rows); the ``model`` rows, with the
       trees characterised by position and by 1, 2, 4 and 8 inputs
       together, and the image in volts at full precision; ``make replay``
       (the 20 tightest maxima and 20 tightest minima of the test image,
       margins 0.013 to 0.56 mV, on the extracted tile at typical: no flag
       differs from the model's or from the exact comparison).
   * - R3
     - A source-side evaluate switch empties the pixel channel during
       precharge, and its refill through nine front ends on a 20 kohm line
       slows the 0.705 V release past 30 ns.
     - serious
     - Evaluate switch on the drain side, pixel source on vss, nine front
       ends on every bench line, input charge stated in the datasheet.
     - ``speed`` bench after 10 ns and 1 us precharges, ``function`` bench.
   * - R4
     - The slowest discharge is at ss with 1.32 V and 85 C, not at the
       slow corner of the limits.
     - serious
     - ``step`` and ``valid_time`` rows run at both supplies and both
       temperatures at every process corner; the discharge is sized there.
     - ``speed`` and ``step`` benches at their twelve points;
       ``make discharge`` records the branch at every process, supply and
       temperature extreme (16.6 ns at 0.7 V, ss, 1.32 V, 85 C).
   * - R5
     - Arrival-net load moves the arrival time by 20 to 50 ps per fF with
       slow edges.
     - serious
     - Sharp arrival drivers (1.4 ps per fF in a scratch deck of the
       detectors, not kept), equal gate load on all nine arrival nets, and
       each neighbour's arrival wire made up to the centre's extracted
       28.8 fF in ``cells/tile.spice``.
     - ``make arrival-load`` (typical, extracted centre cell and front
       ends): 1 fF more on a neighbour's arrival net moves the arbiter
       margins by 0.12 and 0.30 ps (0.03 and 0.06 mV at 4.4 and 5.0 ps per
       mV, from the 2 mV case of the same run), on the centre's by 1.29 and
       1.22 ps (0.29 and 0.25 mV). On the schematic the same run gave 0.13
       and 0.20 ps, and 1.07 and 0.97 ps.
   * - R6
     - A bisection search passes a stuck flag as zero sigma and costs more
       CPU time than CI has.
     - serious
     - Flip points interpolated from the mutex input times of about three
       races, which must enclose each flip with opposite flags, and a 1 mV
       flag bracket where the mutex's own offset decides; a sample with a
       flip beyond 25 mV, an unresolved flag or more than six races fails
       (design notes 7.18).
     - Unit tests in ``tests/unit/test_flip_point.py``; ``offset`` bench.
   * - R7
     - Channel charge and the threshold inverter's gate push the energy to
       2.9 to 3.1 pJ.
     - serious
     - Drain-side switch; the threshold gate counted in the node; a smaller
       cap_cmim.
     - ``energy`` row with its precharge and evaluation shares in the log
       (design notes 1.4 and 7.5).
   * - R8
     - The model has no test mode, so the logic bench cannot see a step
       order fault.
     - moderate
     - The model takes ``test`` and ``force0..8`` with a characterised
       force-to-arrival delay, and ``ctrl`` low resets it.
     - ``logic_bench`` row (failures 0) and the planted ``step_order``
       fault, which the bench fails with 17 failures.
   * - R9
     - The kit's fixed 4 nm width and 2 nm length errors were left out of
       the mismatch budget.
     - moderate
     - Counted in ``sizing/frontend.py``; the pixel device is six series
       segments, each its own instance.
     - ``offset`` rows at typical and slow.

3 Second review
===============

The second review added two cases on the pixel lines. Both held for the
plan and were shown on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Nine front ends load each pixel line. Behind 20 kohm the first cut's
       line settled with a time constant near 25 ns, and no pixel setup time was given,
       so a centre stepped from 0.7 to 1.2 V 10 ns before release is still
       far below its neighbours.
     - serious
     - A pixel setup time before release is specified for a 20 kohm
       driver: 400 ns for the first cut, 1 us since the pixel input carries
       its cap_cmim (R10), 1.1 us for the extracted front end (design
       notes 7.16). The ``function`` and ``resolution`` benches
       change the pixels exactly that long before each release.
     - ``setup`` bench: rows ``pixel_setup`` and ``pixel_settling``, and its
       log shows the 10 ns case.
   * - P2
     - A border pixel line with six front ends instead of nine is lifted
       differently at release, so a neighbour 5 mV above a 0.705 V centre
       arrives late and ``flag_max`` is set.
     - serious
     - Every pixel line in the array must carry nine front ends. Lines at the
       array border are made up with dummy front ends on the same ``ctrl``.
     - ``border`` bench: row ``border_line``, and its log shows the six
       front end case.

4 Third review: the 1.2 V decision
==================================

The first cut on transistors missed the 3 mV decision at 1.2 V, and the
plan's front end was revised and reviewed again by one reviewer with
single-device kit sweeps and arithmetic. The cases found are listed below
with the runs that now cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The release lift of a 1.2 V line (262 mV with nine front ends) puts
       the pixel devices deep in their linear region, and a held drain alone
       gives only 3.9 ps per mV within the speed row.
     - serious
     - 0.49 pF of cap_cmim on each front end's pixel input, a 1 us pixel
       setup time (1.1 us once extracted), lead budget 5 ps per mV, line budget set as the
       movement difference of two lines 3 mV apart.
     - ``lead`` bench at every corner (rows ``release_lift``,
       ``line_difference``, ``lead_high``), then ``resolution`` and
       ``offset``. On the extracted centre cell and front ends the lift
       is 44 mV and the lead 4.91 ps per mV at typical, under its 5 ps
       budget (design notes 7.8 and 7.12).
   * - R11
     - The short evaluate switch reaches the pixel with a gain of 1.16, and
       the pixel device's current factor and width error over a low gm/ID,
       which puts the branch near 8 mV.
     - serious
     - The lift cut, a matched 1.5 um by 0.8 um cascode on the node with a
       separate stop switch under it, six pixel segments, a pMOS-set trip.
     - ``offset_max`` and ``offset_min`` at typical and slow.
   * - R12
     - The stop switch saves no node energy at a given lead, and the first
       cut's logic takes the tile to about 3.7 pJ.
     - serious
     - A lower pixel current with a smaller node at the same discharge
       time, a buffer chain of fanout three.
     - ``energy`` row at its three patterns (design notes 7.5): met on
       the schematic with its estimated wire loads (2.84 pJ,
       ``signoff/schematic.toml``, design notes 7.19), missed on the
       extracted view, where the drawn front end's wiring adds about
       0.8 pJ (design notes 7.12).
   * - R13
     - Time-based confirmations fail samples on the mutex's own offset.
     - serious
     - The time estimate places the races; a flag that disagrees with its
       own race's time difference is bracketed by stepping 1 mV at a time
       until it changes, so the mutex offset enters the flip (design notes
       7.15 and 7.18).
     - Unit tests in ``tests/unit/test_flip_point.py``; ``offset`` rows.
   * - R14
     - The sign-off and the main job overrun their run times.
     - moderate
     - Six transients a sample, each evaluation from the precharge
       operating point where settling is not under test. ``signoff run``
       starts its runs in the order of the rows, so the offset samples
       start before the test-mode runs.
     - Timed ``make test`` and ``make demo``, recorded in the README. The
       CPU budget that replaced the 30 minute aim is R18's.
   * - R15
     - No bench drives all nine pixels equal.
     - moderate
     - Ties resolve to logic levels within 30 ns at every corner; the flags
       of a flat neighbourhood are stated in the README and the datasheet.
     - ``tie`` bench at every corner (rows ``tie_resolved`` and
       ``tie_time``).

5 Fourth review: the drawn tile
===============================

The tile was drawn and extracted, and its rows were run on the extracted
view. The review of that run, and the runs of the drawn tile that
followed, found the cases below. R17 asks for a
resize of the revised front end that is not built yet, and stands in
``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The 2 um by 0.13 um stop switch in series between the cascode and
       the pixel device drops about 55 mV and ranks first in the branch's
       mismatch at slow (59 ps of a 59 ps branch in a line fixture).
     - serious
     - The stop acts through the cascode's gate, driven by a small gate of
       the branch's own from ``evaluate`` and its trip, so no
       minimum-length device carries the discharge current.
     - The series switch is removed and a transmission gate and a
       pull-down of the branch's own drive the cascode's gate (design notes
       12.2). ``make mismatch-split`` on the extracted tile, before and
       after (design notes 12.1 and 12.4): the decision's sigma fell from
       7.95 and 7.86 mV to 4.36 and 4.17 mV at typical and from 11.46 and
       11.78 mV to 4.77 and 4.58 mV at slow; the ``offset`` rows of the
       ``signoff run`` of commit d685003 give 5.37 and 5.65 mV at typical
       and 5.76 and 6.27 mV at slow, still above the 5 mV rows (the
       40-sample figures of the two runs lie about two sampling errors
       apart).
   * - R17
     - Without the stop switch the threshold stage, first buffer, cascode,
       other buffers and capacitors still take the whole 2.5 mV branch
       budget before the pixel device is counted, so the decision sigma
       stays above 5 mV.
     - serious
     - Decision budget of 4.5 mV, branch at most 3.7 mV, detector and
       arbiter paths at most 1 mV; the threshold pMOS and first buffer
       shrink with the pixel term, and the pixel capacitor and setup time
       are restated with the pixel gate area.
     - ``make mismatch-split`` (design notes 12.4): with the switch gone
       the branch is at 4.0 mV at typical and 4.3 mV at slow (the nine tile
       arrivals pooled), still above its 3.7 mV, with the pixel segments
       and the cascode as its largest terms, and the detectors' and
       arbiters' parts within about 2 and 0.4 mV. More pixel gate area at
       the same W/L lost more lead than it gained in sigma on the schematic
       (design notes 12.2, attempt 3). The resize of the revised front end
       is listed in ``signoff/pending`` (``frontend_resize``).
   * - R18
     - The sign-off summed about 27,000 CPU-seconds of runs in
       ``signoff/monarc.toml`` and would take about four hours on two
       cores, past CI's two hours.
     - serious
     - A budget of 10,000 CPU-seconds for ``make test`` (4,000 more are
       kept for the model's benches). One-race benches carry cut-down line
       loads, the test-mode bench none, the offset bench finds each flip
       from about three races, benches whose figures are counts or whole
       nanoseconds run with looser solver tolerances where a run showed
       the figures unmoved, and the configurations run side by side.
     - ``.ci/run`` prints ``time make test``: 18,851 CPU-seconds on a
       clean clone of commit 2c754e1 (2,709 s on 8 cores), so the budget
       is missed and listed as ``runtime:make_test`` in
       ``signoff/pending``; each bench's share and the three attempts are
       in design notes 10.
   * - R19
     - The drawn cells' schematics lost their estimated wire loads, so the
       schematic rows ran on a view the specification does not describe,
       and the planted source-side switch aimed at the extracted energy
       row, which already fails without it.
     - serious
     - The kit's LVS refuses any ideal element in a drawn cell's
       schematic, so ``benches/wire_loads.py`` writes each drawn leaf's
       schematic with its estimates (2 fF on every internal net, 5 fF on
       arrival and flag nets) into ``build/wired``, behind a parameter,
       and ``signoff/schematic.toml`` simulates those. The fault is aimed
       at that configuration's energy row.
     - ``signoff/schematic.toml``: ``resolution_high``,
       ``resolution_low`` and ``energy`` rows, and the faults check
       catching ``source_side_switch``.
   * - R20
     - The pixel input's DC current is not stated, although nine gates on
       a 20 kohm line hold it about 0.8 mV below its source at typical.
     - moderate
     - The datasheet states the DC input current of a front end at 0.7 and
       1.2 V at every corner.
     - ``make input`` (``benches/input.sp``, one extracted front end on an
       ideal source, operating point with ``ctrl`` low): 0.25 and 4.5 nA
       at 0.7 and 1.2 V at typical, 0.05 and 0.83 nA at slow, 1.44 and
       23.9 nA at fast on the revised front end (0.04 and 0.82 nA at slow
       before), quoted in the datasheet section 3.2 with the charge of one
       release.
   * - R21
     - A centre 3 mV below one neighbour, the rest below it, was flagged
       the maximum, because the OR replica led every tree path.
     - serious
     - Each replica sits inside its tree's spread (design notes 13).
     - ``resolution`` and ``step`` decks' competitor patterns.
   * - R22
     - A centre 3 mV ahead of seven close neighbours lost to them, because
       they reach the OR tree together, at its fast end.
     - serious
     - Replicas centred in each tree's window, the OR replica on the
       tree's own foot, make-up wires matched (design notes 14).
     - ``resolution`` and ``step`` decks' crowd patterns at a 20 ps step.
   * - R23
     - The energy bench measured the first precharge after the operating
       point, which draws less than every later one.
     - moderate
     - The bench measures the precharge after the second evaluation and
       the third; AND-tree legs narrowed from 3 to 2.2 um.
     - ``energy`` rows on both views.
