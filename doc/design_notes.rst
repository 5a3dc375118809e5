===================
MONARC design notes
===================

Each note is a design failure met while the tile was built, with its cause
and fix. Sections 1 to 6 cover the first cut, whose front end had no
capacitance on its pixel input. Section 7 covers the front end that
replaced it, and its attempts at the open rows are counted afresh.
Figures marked *branch alone* come from scratch decks of one ``frontend``
with ideal precharge and evaluate drives, an ideal pixel source and a
two-gate load, at the corner named. Figures marked *line pair* come from a
scratch deck of two pixel lines, each behind 20 kohm with nine front ends
(one timed, eight as load), driven by a ``control`` block through a kit
buffer, at the corner named. Neither deck is kept in the project. Every
other figure names its bench, and all are from the schematic.

1 Front end
===========

1.1 Slow arrival edge from a plain threshold inverter
-----------------------------------------------------

The plan's threshold inverter (L 1 um) with two buffers gave an arrival edge
of 110 to 160 ps (10 to 90 %) at typical, branch alone. The node falls at
only 0.03 to 0.12 V/ns at the trip point, and the long-channel inverter
cannot slew its output faster than its crowbar current allows. Upsizing the
buffers did not help because the input of the first buffer stayed slow.

Fix: the threshold stage was made regenerative. A foot nMOS under the
threshold nMOS and a pMOS pull-up on ``sense``, both gated by ``sharp``,
latch the stage as soon as the first buffer starts to switch. The first
buffer is a NAND with ``precharge_n`` so that the latch resets during
precharge. The edge then stopped at 70 to 80 ps, set by the fanout of the
last two stages, so two more inverters were added (four buffers in all, the
plan had two). The arrival edge is now 40 ps at typical, branch alone, and
51.6 ps in the tree fixture of the ``skew`` bench.

1.2 Branch mismatch dominated by the evaluate switch and the inverter
---------------------------------------------------------------------

The first sizes gave a branch sigma of 10 mV at 1.2 V (12 samples, branch
alone, typical). Switching off mismatch device group by device group showed
the 1 um evaluate switch (6.3 mV) and the 1 um by 1 um threshold inverter
(5.4 mV) as the largest terms, then the first buffer (2.8 mV) and the pixel
device (2.6 mV).

At 1.2 V the pixel device works mostly in its linear region, where the node
decays nearly exponentially. A trip point error then maps to the pixel with a
gain near 2 wherever the trip sits, so trip matching needs gate area that
the node capacitance and the energy row cannot afford.

Fix: a 3 um evaluate switch, a 2 um by 3 um threshold nMOS (1.8 um since
note 1.4), and a weak threshold pMOS (0.4 um by 1.5 um), which also holds
down the crowbar current. The branch sigma is about 4.5 mV (24 samples,
branch alone, typical),
against the plan's 2.5 mV budget. The decision offset rows are judged by the
``offset`` bench.

1.3 The slow corner is slowest hot and at high supply
-----------------------------------------------------

With 4 x 0.9 um by 2 um pixel segments the 0.7 V discharge took 28.6 ns at ss,
1.32 V, 85 C, branch alone, against a 23 ns budget, although it took only
18.7 ns at the slow corner of the limits. This is the case of design review
R4. Fix: narrower segments and a smaller node; ``make discharge`` gives
16.6 ns there on a loaded pixel line (note 6.1).

1.4 Energy over the limit
-------------------------

The first whole-tile ``energy`` run gave 3.18 pJ at typical, 1.88 pJ of it in
precharge. The threshold nMOS gate is most of the node capacitance, and the
weak pull-up still lets some crowbar current flow before the trip. Fix: the
cap_cmim went from 4 um to 3 um square, the evaluate switch from 4 um to 3 um
and the threshold pMOS from 0.5 um by 1 um to 0.4 um by 1.5 um, with the
pixel segments narrowed to 1.25 um to keep the discharge time. The ``energy``
bench then gave 2.90 pJ (1.70 pJ precharge, 1.20 pJ evaluation, all pixels
at 0.7 V). The identical arbiter input buffers of note 2.3 and the detectors'
estimated wire loads took it to 3.11 pJ in the next ``signoff run``. The
cap_cmim then went to 2 um square and the threshold nMOS to 1.8 um by 3 um,
with 1.1 um pixel segments to keep the discharge time, and the ``energy``
bench gave 2.92 pJ (1.63 pJ precharge, 1.28 pJ evaluation). The plan's
2.4 pJ budget is not met, and the row's margin is 3 %.

1.5 The pixel line is kicked at release
---------------------------------------

At release the drain of the pixel device jumps from 0 V to about 0.8 V. The
top segment's gate-drain capacitance couples that step onto the pixel line,
and nine front ends lift a 20 kohm line by about 116 mV within 3 ns (branch
with eight loads on its line, typical). As the node then falls the coupling
reverses, and a faster branch pulls its own gate down more. The time
sensitivity at 1.2 V drops from 4.5 ps per mV with a stiff source to 2.5 ps
per mV behind 20 kohm. The plan's claim that a drain-side switch draws almost
no charge from the line does not hold. No fix is in the first cut. The
settling and border cases of the design review follow from the same charge.

2 Detectors and arbiters
========================

2.1 Simultaneous inputs speed up a plain NOR4
---------------------------------------------

A plain NOR4 into NAND2 moved ``first`` by 33 ps between one input and
several rising together, because k parallel pull-downs give k times the
current (``skew`` bench, typical). Fix: one narrow always-on foot under each
NOR4 pull-down and a pMOS head over the NAND2 pull-up cap the edge current.
A foot of 0.5 um made ``first`` 43 ps late for inputs 20 to 50 ps apart,
because each later input pushes charge back into the slowly falling output,
so the foot is 1 um and the head 1.2 um.

2.2 A foot under the NAND4 made the AND tree worse
--------------------------------------------------

The charge on the floating nodes of the four-high stacks must then drain
through the foot, and the AND spread grew to 49 ps. Fix: plain stacks, two
legs in reversed order. Resetting the stack nodes to vdd raised the spread
to 55 ps, and clamps to vss changed nothing, so neither is used.

2.3 Arbiter inputs with unequal edges
-------------------------------------

The first ``offset`` runs failed their 0.5 mV confirmations because the
four mutex inputs had different edges (0.3 to 0.9 V in 43 ps on ``first``,
34 ps on ``centre_first``, 25 ps on ``last`` and 60 ps on ``centre_last``),
so the mutex decided 1.2 to 1.8 ps away from the difference of the VDD/2
crossings. Fix: each of the four paths ends in the same two-inverter buffer
and the replica bias sits in the first stage (a 2 um foot in the OR replica,
0.55 um tied devices in the AND replica). The ``skew`` bench gives an edge
mismatch of 1.98 ps (OR) and 0.40 ps (AND) at typical. Putting the AND bias
in the NOR2 had left 3 to 7 ps of edge mismatch.

2.4 Spread and bias over budget
-------------------------------

The OR tree still moves by up to 21 ps between one input and several rising
together or staggered by 20 ps, against the plan's 5 ps, and the AND tree by
12 ps. A later input pulls the output back through the NAND2 pull-up as it
switches. The replica bias is set to keep a positive margin at every corner
(OR 23.5 ps, AND 22.7 ps at typical, against the plan's 10 ps cap). With the
tile's sensitivity near 3 ps per mV at 1.2 V, such a bias lets a centre up
to about 8 mV below a lone brightest neighbour be flagged. A different OR
structure is needed. The ``skew`` rows of the configuration stay unmet.

2.5 First evaluation after power-up
-----------------------------------

From the operating point ``last`` is 17.9 ps late and ``centre_last`` 7.6 ps
late at typical (``skew`` bench, event 0, not counted). The stack nodes are
not the cause, since clamping them changed nothing. The benches that judge
flags start from a supply ramp and a precharge of at least 20 ns.

3 Test sequencer
================

3.1 ``force`` is a SystemVerilog keyword
----------------------------------------

The port is ``tile_force[8:0]`` in ``rtl/test_sequencer.sv``, with bit 0 for
the centre. The bench's checker instance is ``step_checker`` because
``checker`` is a keyword too.

3.2 Precharge one clock long
----------------------------

The first sequencer raised ``ctrl`` one edge late, so every precharge took
three clocks and the test 1430 ns. The phase constants were corrected to two
clocks of precharge, and the test takes 1258 ns (``testmode`` bench, every
corner).

3.3 Icarus 13
-------------

``vvp`` crashes on a ``return`` inside a ``for`` loop of an automatic
function, and rejects a conditional operator that mixes a string literal
with ``$sformatf``. The checker avoids both.

3.4 A decision thread that read a changed delay
-----------------------------------------------

The first model scheduled each arbiter decision in a forked thread that
read its delay from a module variable when it started. The next schedule
of the same evaluation had already overwritten it, so ``flag_max`` rose at
the ``centre_last`` time, 26 ps late. Cause: a forked thread reads its
arguments only when it starts. Fix: the decision time is passed as the
thread's own argument and checked against a revision count
(``model/monarc_model.sv``). A known-answer test of the flag times
(``tests/cases/model_timing_tb.sv``) caught it.

3.5 Flow constraints of the sequencer
-------------------------------------

The flags change only within a few nanoseconds of a force edge and are
sampled two clocks after the last force phase, so ``flow/constraint.sdc``
gives them a two-cycle path with a 10 ns input delay. An input delay taken
with ``-reference_pin`` added the clock tree's latency (about 0.36 ns) to the
``set_max_delay -ignore_clock_latency`` paths of ``rst_n`` and ``ctrl_in``,
so those inputs use a plain ``-clock clk``. OpenSTA times recovery and
removal only after ``set sta_recovery_removal_checks_enabled 1``, which
``flow/timing.tcl`` sets. The stock flow's ``make lvs`` fails as installed,
so the flow stops at ``finish`` and the sequencer has no LVS. Both corners
read the flow's one nominal parasitic extraction. ``signoff sim
signoff/monarc.toml flow`` gave 0 violations and +0.359 and +0.120 ns of
worst slack at slow and fast (both hold), 281 cells, in about 230
CPU-seconds on two threads.

4 Simulation
============

4.1 Time step and crossing times
--------------------------------

With ngspice's default truncation tolerance a 0.2 ns step cap moved the
1.2 V arrival of one branch by 12 ps for a 2 mV step, against 9 ps with 5 ps
steps. The error is systematic per run, so it does not cancel between two
runs. Fix: ``trtol=1`` in the configuration's options, which gave 9 ps at
0.2 ns (1.5 s instead of 26 s for the same run).

4.2 One parameter for each alterparam
-------------------------------------

The first ``step`` and ``energy`` decks changed all nine pixel parameters in
one ``alterparam`` line. ngspice took only the first, so the neighbours stayed
at 0.7 V and the ``step`` bench reported two wrong flags at every point.
Fix: one ``alterparam`` line for each parameter.

4.3 Operating point of the latches
----------------------------------

In 13 of the first 80 ``offset`` samples (most of them at slow) the operating
point failed to converge, and the transient stopped with "timestep too small"
at the tile supply. The ``step`` bench failed the same way at typical, 85 C
and 1.32 V. The tile holds regenerative latches in every front end and in
both mutexes, and gmin and source stepping did not settle them. Fix: the
``offset``, ``step`` and ``energy`` decks ramp their supplies from zero with
ctrl low, as the ``function`` bench always did.

4.4 Pixel line held below its source
------------------------------------

With the pixel at 1.2 V the settled line sits 0.86 mV below its source, at
any settling time (line with nine front ends, typical, scratch deck). The
gate leakage of nine pixel devices (about 43 nA) flows through the 20 kohm
driver. It is the same for every line at the same level, so it moves no
decision, but a settling check must compare the line with its own settled
value. The ``setup`` bench does.

5 Open rows
===========

5.1 Decision offset at 1.2 V
----------------------------

The ``offset`` rows ask for a sigma of at most 5 mV over 40 samples at
typical and slow. No run has given a figure yet, because the bench rightly
fails a sample whose flip lies outside 20 mV or whose confirmation fails.
The attempts so far are listed below.

1. First cut, 80 samples of ``signoff run`` (tt and slow). 13 samples lost
   their operating point (note 4.3), 14 had a flip beyond 20 mV and the rest
   failed their confirmations (note 2.3). From the 53 and 46 samples whose
   first two transients completed, the margin at equal pixels had a sigma of
   25.7 ps (maximum) and 23.2 ps (minimum) with a sensitivity of 3.0 ps per
   mV, about 8.7 and 7.7 mV.
2. Matched arbiter edges (note 2.3), 6 samples at typical
   (``signoff sim signoff/monarc.toml offset --corner tt --samples 6``).
   Two samples passed (maximum +10.2 and -2.8 mV, minimum +7.5 and
   -12.0 mV). One had its flip beyond 20 mV and three failed the minimum
   confirmation.
3. The same with the trimmed node of note 1.4, 80 samples of the final
   ``signoff run``. 18 of 40 samples passed at typical and 7 of 40 at slow.
   The flip points estimated from the first two transients, over the samples
   within 20 mV, have a sigma of 8.0 mV (maximum, 36 samples) and 8.0 mV
   (minimum, 32) at typical, and 10.8 and 9.2 mV at slow.

The branch alone at typical has a sigma of about 21 ps, 4.5 mV at its own
4.7 ps per mV (24 samples). In the tile the time mismatch stays but the
sensitivity halves (note 1.5), so the decision offset doubles. Moving the trip
point from 0.16 V to 0.45 V, or adding 150 to 300 fF of cap_cmim on each
pixel input, did not change it by more than 10 % (branch alone). The next
attempt must remove the coupling of the drain swing onto the pixel line.

5.2 Resolution at 1.2 V
-----------------------

``resolution.wrong_high`` is 4 at typical. With the centre at 1.197 V and
its neighbours at 1.194 and 1.200 V both flags are set, because a 3 mV step
is worth about 9 ps at the arbiters and both replica biases are above 20 ps
(note 2.4). ``resolution.wrong_low`` is 0. The bias can only come down with
the spread, and the attempts on the trees are listed below, each with the
``skew`` bench at typical (spread, bias and margin in ps, OR then AND).

1. Current-limited NOR4 and NAND2, plain NAND4 stacks: 14.0, 18.1, 4.1 and
   12.1, 23.8, 11.7. The arbiter inputs had unequal edges (note 2.3).
2. Identical output buffers and the bias moved upstream: 21.3, 23.5, 2.2 and
   12.0, 22.7, 10.7. The edges now match within 2 ps. This is the design
   as it stands.
3. Separate runs of one tree each (scratch, not kept). Without foot and head
   eight simultaneous inputs came 51.7 ps early. A harder foot and head made
   staggered inputs 53.7 ps late. A limiter above the NOR4 inputs removed the
   late kicks of staggered inputs (within 2 ps) but left simultaneous inputs
   up to 23.2 ps early, because its internal node idles at vdd less a
   threshold and no static device can hold it low without current. Smaller
   reset devices in the AND tree gave a spread of 10.25 ps but broke the
   replica's reset at slow. None was kept.

A static two-level tree trades the gain of simultaneous inputs against the
kicks of staggered ones, and no sizing tried brings both under 5 ps.

6 Recorded sweeps
=================

6.1 Discharge time over supply and temperature
----------------------------------------------

``make discharge`` runs one front end on a 20 kohm pixel line with eight
more front ends, driven through a control block, at every process corner,
both supplies and both temperature extremes. The time from the evaluate
edge to the arrival at VDD/2 is given below in ns (schematic).

.. list-table::
   :header-rows: 1

   * - Process
     - Supply, temperature
     - Pixel 0.7 V
     - Pixel 1.2 V
   * - ss
     - 1.08 V, -20 C
     - 10.67
     - 5.48
   * - ss
     - 1.32 V, -20 C
     - 11.92
     - 4.49
   * - ss
     - 1.08 V, 85 C
     - 14.79
     - 7.72
   * - ss
     - 1.32 V, 85 C
     - 16.60
     - 6.79
   * - tt
     - 1.08 V, -20 C
     - 8.67
     - 4.88
   * - tt
     - 1.32 V, 85 C
     - 13.81
     - 6.37
   * - ff
     - 1.08 V, -20 C
     - 7.34
     - 4.43
   * - ff
     - 1.32 V, 85 C
     - 11.89
     - 6.05

The slowest case is ss at 1.32 V and 85 C, as design review R4 found, and
it is inside the 23 ns budget. The line's kick at release (note 1.5) makes
these times shorter than the branch alone from an ideal source.

7 Front end with a capacitive pixel input
=========================================

The front end was redesigned after the second review. Its pixel input
carries a 0.49 pF cap_cmim, the drain of the pixel device is held by a
long cascode, a switch opens at the arrival, and a pMOS-heavy threshold
stage trips above the cascode's level. The sizes are in
``cells/frontend.spice``.

7.1 An instance multiplier does not reach a nested cap_cmim
------------------------------------------------------------

The benches load each pixel line with a second ``frontend`` instance of
``m=8``. With the MIM on the pixel input, the line pair lifted by 118 mV at
release with ``m=8`` and by 44 mV with eight separate instances (typical,
1.2 V). ngspice passes an instance multiplier on to the kit's MOS
subcircuits, which declare ``m``, but not to ``cap_cmim``, which does not.
A scratch deck of one 10 um by 10 um cap_cmim inside a subcircuit of
``m=8`` gave 0.152 pF, and 1.21 pF once the inner line named ``m=1``. Fix:
both cap_cmim lines of ``frontend.spice`` name ``m=1``, and the line pair
then gives the same arrival times with ``m=8`` and with separate
instances (within 0.1 ps). The first cut's load front ends carried only
one of their eight 6 fF node capacitors, a small error on an 80 fF node.

7.2 Release lift with a capacitive input
----------------------------------------

With 0.49 pF of cap_cmim on each front end's input the release lift of a
1.2 V line is 44 mV (``lead`` bench, typical), against 243 mV without it
(line pair). The plan's 0.5 pF figure holds. The line needs 1 us to settle
within 0.1 mV behind 20 kohm, so the pixel setup time is now 1 us and the
generated decks, the ``setup`` and ``energy`` benches wait that long.

7.3 Time step cap
-----------------

A time step cap of 3 ns moved the 3 mV lead at 1.2 V by 0.02 ps against a
0.05 ns cap (line pair, typical, ``trtol=1``). The generated decks run with
a 2 ns cap, so an idle microsecond of line settling costs little. A run of
the whole tile spends most of its CPU time in the PSP model evaluations:
one microsecond of the ``lead`` bench took 3,470 Newton iterations and
about 30 s, whatever the cap.

7.4 Stop switch placement and the trip point
--------------------------------------------

A first version put an nMOS stop between the node and a 6 um by 0.4 um
evaluate cascode, with the trip at 0.70 V. The stop, with its gate at VDD,
acted as a source follower and set the cascode's drain, so the short stop
device and not the matched cascode decided the drain level. A pMOS stop
passes the whole node, but then the drain rose to 0.74 V, above the 0.71 V
trip. In the design the cascode sits on the node and the stop is a plain
switch under it: the drain holds near 0.59 V at typical with 1.2 V on the
pixel, and the trip is 0.74 V (line pair). At ss, 1.32 V, 85 C with 0.7 V
on the pixel the drain sits at 0.78 V and the trip at 0.93 V.

7.5 Energy of the first redesign
--------------------------------

The first redesign (6 um by 0.4 um cascode, 91 fF node capacitor,
threshold pMOS 12 um by 0.4 um, four pixel segments of 1.1 um by 2 um) gave
4.86 ps per mV but 3.96 pJ in the ``energy`` bench, against the 3 pJ row.
The line pair gave 366 fJ a front end, of which about 126 fJ recharge the
node and the rest drive the threshold stage and the buffers. About a third
of the node's charge goes into the pixel drain and channel at release, so
it does not buy time. The node charge is the pixel current times the
discharge time, so at a given lead it falls only with the pixel current,
and a weak threshold nMOS on the node drew crowbar current while the node
approached the trip. Fix: six pixel segments of 0.8 um by 1.8 um (same gate
area, 0.56 times the current), the threshold stage of note 7.7, a
1.5 um by 0.8 um cascode, a buffer chain of fanout three and a smaller last
stage. The trees and arbiters, once drawn and extracted, add about 0.18 pJ
to the tile against their estimated wire loads. The ``energy`` bench gives
2.92 pJ (all pixels at 1.2 V; 1.48 pJ precharge, 1.44 pJ evaluation), 2.81
and 2.86 pJ for the other two patterns, and 0.37 pJ with every pixel at 0 V
(control, evaluate and precharge drives).

In the first whole run on the extracted detectors the transient of the
0.7 V pattern stopped with "timestep too small" at 1053.8 ns, and the bench
still reported the other patterns' worst. The step cap of the ``energy``
deck went from 1 ns to 0.5 ns, which runs all three patterns through, and a
pattern whose transient stops early now fails the row.

7.6 Narrow threshold nMOS
-------------------------

In the threshold inverter of the first redesign a 0.3 um by 12 um nMOS kept
the trip high. Mismatch runs of the line pair (12 pairs of front ends at
equal pixels, typical, with the kit's mismatch models switched off device
group by device group through ``mm_ok``) gave a branch sigma of 49 ps for
the threshold stage, 21 ps for the cascode and stop, 18 ps for the pixel
segments and 13 ps for the buffers. A 4 nm wider nMOS alone moved the
arrival by 34 ps: the kit's fixed width error on a 0.3 um device changes
its threshold as well as its current. Fix: note 7.7.

7.7 Floating sense node
-----------------------

``sense`` is now cleared during precharge and then left floating, and only
the threshold pMOS (16 um by 0.8 um, four fingers) charges it once the node
has fallen about one pMOS threshold below VDD. Nothing draws crowbar
current, the node carries no nMOS gate, and the first buffer's nMOS is
2 um by 0.3 um so that its own threshold matters less. In 24 pairs of the
line pair the branch sigma fell from 44.7 ps to 25.4 ps (typical, 1.2 V,
with a 2.4 um2 cascode and an 8 um node capacitor). Leakage of the open pMOS
into ``sense`` during a 30 ns evaluation is far below the first buffer's
threshold.

7.8 Arrival lead at 1.2 V
-------------------------

The plan budgets at least 5 ps per mV at 1.2 V, typical, in the tile. The
lead is the discharge time times the pixel device's gm/ID, and the
discharge time is capped by the 0.7 V case at ss, 1.32 V, 85 C. With the
drain held at 0.57 to 0.6 V the pixel device works in its linear region
(gm/ID 1.37 per V at a 0.57 V drain, 1.80 per V at 0.8 V), and its current
at 1.2 V is 3.7 times that at 0.7 V. A sweep of pixel geometries showed
gm/ID and that ratio moving together, so the geometry does not change the
lead at a fixed worst-case discharge. The energy row caps the node charge,
and through it the discharge time. The attempts are listed below
(``lead`` bench, typical).

1. Cascode under an nMOS stop, 91 fF node, four 1.1 um by 2 um segments:
   4.86 ps per mV, 0.7 V discharge 22.6 ns at ss, 1.32 V, 85 C (line pair).
   The energy row failed (note 7.5).
2. Six 0.8 um by 1.8 um segments, 44 fF node, the weak threshold nMOS of
   note 7.6: 4.66 ps per mV, 22.3 ns at ss, 1.32 V, 85 C (line pair),
   2.94 pJ in the ``energy`` bench with the detectors as schematics.
3. The floating sense node of note 7.7 with an 8 um node capacitor and a
   2.4 um2 cascode: 5.13 ps per mV, 22.8 ns at ss, 1.32 V, 85 C (line pair),
   but 3.08 pJ in the ``energy`` bench.
4. The design as it stands (7 um node capacitor, 1.2 um2 cascode, smaller
   last buffer): 4.24 ps per mV, 19.3 ns at ss, 1.32 V, 85 C (line pair),
   2.92 pJ in the ``energy`` bench with the detectors and arbiters
   extracted. The row stays open.

The lead is bought with node charge, and the energy row, judged with the
extracted detectors, leaves about 0.1 pJ. More lead needs a cheaper
detector or a cheaper buffer chain first.

7.9 Detector spread, further attempts
-------------------------------------

The trees were tried again against the 5 ps spread budget in a scratch
harness of both detectors on their own supply (24 to 30 events of the
``skew`` stimulus, typical, schematic). Spreads are in ps, OR then AND.

.. list-table::
   :header-rows: 1

   * - Trial
     - Change
     - Spread
   * - A
     - design as it stands
     - 20.9, 11.97
   * - B
     - NOR4 pull-down 3 um, foot 2 um, NOR4 pMOS legs 0.3 um
     - 24.3, not run
   * - E1, E2, E4
     - no foot, NOR4 pull-down 2, 4, 1 um
     - 18.6, 14.0, 28.0
   * - E3
     - NOR4 pull-down 2 um, foot 4 um
     - 16.5
   * - F1, F2
     - no foot and no head, NAND2 pMOS 3 or 1.5 um
     - 26.7, 33.7
   * - H1
     - NOR4 4 um, foot 6 um, NAND2 pMOS and head 3 um, AND pull-ups 0.15 um,
       legs 1.5 um
     - 13.6, 14.6
   * - H2
     - no foot, NOR4 4 um, NAND2 pMOS 3 um, head 2 um, NOR2 1 and 0.2 um
     - 12.3, 16.7
   * - I1, I2
     - H1 or H2 with skewed output buffers
     - 12.7, 14.4 and 11.5, 13.8

Stronger first stages (B with a stronger NAND2, G, J, and I1 at slow) did
not reset their quiet node within the 0.7 ns that the ``skew`` stimulus
leaves between events. In the NOR4 the foot trades the gain of several
inputs rising together (4 times the current, 9 ps early even with 4 um
pull-downs) against the charge each later input draws from the foot node
(2.5 to 3 ps late per input). In the NAND4 several last inputs ramping
together in series are 7 to 12 ps late whatever the leg width, and
staggered ones 3 to 8 ps early. The trial designs drew 15 to 20 % more
charge than the present trees (301 fC per event for both detectors). None
was kept. A static two-level tree does not reach 5 ps in this kit with
these edges.

7.10 Crossing times with seven digits
-------------------------------------

``meas`` results come back from ngspice with seven significant digits, so
an absolute crossing time near 1 us resolves only 1 ps and one near 147 ns
0.1 ps. The ``lead`` bench and the ``skew`` deck now measure each interval
as a trig-targ difference. With that, the OR edge mismatch of the ``skew``
bench read 2.013 ps, not the 1.98 ps of note 2.3, so its 2 ps row is
missed.

7.11 Decision offset at 1.2 V
-----------------------------

The ``offset`` bench stepped the centre 0.5 mV at a time (1 mV since note
7.15) from a time-based estimate until each flag changed, six transients a
sample at most; since note 7.18 it interpolates each flip between two of
about three races. The attempts on the redesigned front end are listed
below.

1. The design as it stands, 80 samples of the ``signoff run`` of
   ``make test`` on a clean clone (front end as a schematic, detectors and
   arbiters extracted). At typical 31 of 40 samples gave figures, with a
   sigma of 7.9 mV for the maximum (mean +4.3 mV) and 8.0 mV for the minimum
   (mean -5.9 mV). At slow 23 of 40 gave figures, with 10.0 and 10.0 mV.
   The other samples had a flip beyond 25 mV or did not bracket one within
   six transients.

With the front end drawn (note 7.12) the design counts its attempts afresh.
They are listed below, at typical unless named, with every front end and
the centre cell extracted. Attempts 2 and 3 are scratch runs of the
``offset`` bench that were stopped after their first 24 and 25 samples;
the same samples of attempt 1 are given beside them.

1. The design as it stands, 80 samples of the ``signoff run`` of
   ``make test`` on a clean clone of commit 83c92d6: at typical 31 of 40
   samples gave figures, with a sigma of 8.3 mV for the maximum (mean
   -0.9 mV) and 7.4 mV for the minimum (mean -9.8 mV); at slow 18 of 40,
   with 7.4 and 6.9 mV (mean of the minimum -13.8 mV). On samples 1 to 24:
   21 figures, 7.3 and 6.6 mV.
2. Cascode 3 um by 1.6 um instead of 1.5 um by 0.8 um, four times the
   area: on samples 1 to 24, 21 figures, 7.5 mV (mean +3.4 mV) and 8.6 mV
   (mean -7.7 mV). No better.
3. The same cascode and a 4 um by 0.3 um first-buffer nMOS instead of
   2 um by 0.3 um: on samples 1 to 25, 17 figures, 7.1 mV (mean +4.2 mV)
   and 6.0 mV (mean -6.3 mV), against 7.6 and 6.7 mV for attempt 1 on the
   same samples, but with five more samples that bracket no flip.

Neither change moves the sigma much, and both add gate charge against the
energy row, so the offset is not set by these two devices alone. The
branch alone accounted for about 5 to 6 mV at typical on the schematic
(note 7.7), and the maximum of eight neighbours adds about 0.6 of that
again. The rest comes from the detectors and arbiters, whose drawn devices
are at minimum length. The negative mean of the minimum flip point is the
AND tree's lag with eight inputs together against a replica bias of
10.3 ps.

With the flag search on its 1 mV grid (note 7.15) the design of attempt 1
gave the figures below (``signoff sim signoff/monarc.toml offset``, 80
samples, every front end and the centre cell extracted; the sign-off on a
clean clone of commit 24c9c81 gave the same). The samples that
the 0.5 mV grid lost were among the widest, so the sigmas over all samples
are larger than those of attempt 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples with figures
     - Maximum: sigma, mean
     - Minimum: sigma, mean
   * - tt
     - 40 of 40
     - 8.91 mV, -1.1 mV
     - 8.05 mV, -10.2 mV
   * - slow
     - 32 of 40 (7 flip beyond 25 mV, 1 bracketed to 5 mV only)
     - 10.05 mV, 0.0 mV
     - 9.33 mV, -12.6 mV

7.12 Every branch on the extracted front end
--------------------------------------------

The plan lists the whole centre cell with its layout and keeps ``frontend``
as a schematic for the eight neighbours. With the front end drawn, its
extraction carries about 37 fF on the nets that switch in every evaluation
(``sense`` 10.0 fF, ``sharp`` 7.1 fF, ``falling`` 7.8 fF, the rest below
5 fF) and 17 fF more on the node. The schematic's neighbours would carry
none of it, and the centre alone would trip later by the time its own
wiring adds to ``sense``, which is the whole budget of a 3 mV step. Every
front end of the tile and of the line loads is therefore simulated from the
extraction, so all nine branches share one geometry, and each neighbour's
arrival wire in ``tile.spice`` is made up to the 26.1 fF that the centre's
arrival carries inside the extracted centre cell.

Magic writes the cap_cmim instances without a multiplier, so the line
loads (one front end at m=8 on each line) carried one pixel capacitor
instead of eight (note 7.1): the ``lead`` bench gave a 113 mV lift with the
extraction as written. ``layout/multiplier.py`` copies the extraction with
m=1 on each cap_cmim, and ``signoff/monarc.toml`` names that copy as the
front end's extracted netlist. With it the lift is 44.2 mV and the lead
4.91 ps per mV (``lead`` bench, typical, extracted centre and front ends,
fixture of note 7.13), against 4.49 ps per mV on the schematic, because the
node's own wiring adds to its charge. The lead row stays open.

The energy row is then missed as well. The attempts on the drawn design
are listed below (``energy`` and ``lead`` benches, typical, every front end
and the centre cell extracted, worst energy pattern).

1. The design as it stands: 3.62 pJ (all pixels at 1.2 V; 1.82 pJ
   precharge, 1.80 pJ evaluation), against 2.78 pJ with every cell as a
   schematic. A rearranged front end (note 8) took the switching nets from
   39.2 to 37.4 fF only, because about 1.75 fF of ``sense`` is the
   threshold pMOS's own drain strips and most of the rest is coupling
   between neighbouring channel tracks.
2. Threshold pMOS 12 um by 0.8 um in four fingers instead of 16 um, which
   takes a quarter of its gate off the node and of its drain off ``sense``:
   3.53 pJ and 4.69 ps per mV.
3. The same with a 6 um node capacitor (54 fF instead of 74 fF): 3.43 pJ and
   4.01 ps per mV.

The node charge buys the lead, and the threshold pMOS's area buys its
matching, so each step toward 3 pJ costs more lead than it saves energy:
about 0.1 pJ for every 0.2 to 0.7 ps per mV. Reaching 3 pJ this way would
leave the lead near 2 ps per mV and the 3 mV rows undecided. The energy
row stays open with the design as it stands, at 3.62 pJ.

7.13 Timestep too small on the tile supply
------------------------------------------

Without the estimated loads on its internal nets the schematic front end
stopped the eleventh ``function`` pattern at typical with "timestep too
small" at the arrival of its 0.7 V neighbours. With the extracted front ends
and centre cell the same stop came in the 0.7 V run of the ``lead`` bench,
in the mixed pattern of the ``energy`` bench and in a 0.7 V pattern of the
``resolution`` bench on the schematic, always on the fixture's ``vdd``
within a few ns of the last arrival. That node was fed through a 1 ohm
resistor, so the tile's whole current set its voltage, and the Newton steps
of several hundred devices switching together moved it by about the
convergence tolerance. A 0.5 ns step cap cleared the ``lead`` case but not
the ``energy`` one. A looser current tolerance, gmin at 1e-10, a 0.2 ns
cap, the trapezoidal method or 10 aF from every node to ground each let one
run through, and so did any change of the resistor, which shows the stop
to be marginal rather than a fault of the circuit. The fixture now feeds
the tile through a 0 V meter source, which let all three runs through
without other changes, within 0.005 ns of arrival time and 0.01 pJ of
energy. The generated decks and the ``lead`` and ``tie`` benches also run
with a 0.5 ns step cap.

7.14 Reset window of the skew stimulus
--------------------------------------

The ``skew`` stimulus left 0.7 ns between the fall of every input and the
next event, while the tile precharges for at least 10 ns. With the OR
replica's 3 um foot the quiet node did not reset in that window at the
slow corner, so the bench gave no value, and at typical it read the replica
lead 4.3 ps high. The events are now 3 ns apart, which leaves 1.5 ns. The
figures on the extracted detectors are given below (``skew`` bench, ps).

.. list-table::
   :header-rows: 1

   * - Corner
     - OR spread, bias, margin
     - AND spread, bias, margin
     - Edge mismatch, OR and AND
   * - tt
     - 29.7, 29.2, -0.53
     - 19.5, 12.8, -6.7
     - 2.73, 0.73
   * - slow
     - 47.3, 47.1, -0.25
     - 26.0, 26.2, +0.28
     - 3.28, 0.99
   * - fast
     - 21.4, 22.1, +0.69
     - 17.2, 7.9, -9.3
     - 2.20, 0.26

The OR margin, met at typical in the shorter window, is now missed there by
0.5 ps.

7.15 Flag search grid of the offset bench
-----------------------------------------

In the run of note 7.11 (attempt 1 on the drawn design), 24 of the 80
samples gave no figure because a flag was not bracketed within six
transients, against 7 whose flip lay beyond 25 mV. The mutex time
differences of those runs are read well, but each arbiter decides a little
away from the time zero: on the samples that did give figures, the time
difference at the flip point has a sigma of 1.7 ps at the maximum mutex and
1.5 ps at the minimum one, about a third of a millivolt at 4.5 to 5 ps per
mV. On a 0.5 mV grid such an arbiter offset often takes a third run for
that flag, and two estimate runs and two flags leave only two runs each.
Cause: the grid was finer than the arbiters' own offset. Fix: the flag
search steps on a 1 mV grid (``benches/flip_point.py``). A flip is then
known to within +/-0.5 mV, 0.29 mV rms, which adds 0.2 % to a 5 mV sigma.
In a scratch run (not kept) of the search on the unit tests' tile
stand-in, 1,902 drawn samples with both time zeros within 24 mV (means +4
and -10 mV, sigma 8 mV, arbiter offsets of sigma 2 ps, seed 1), 207 gave
no figure on the 0.5 mV grid and 4 on the 1 mV grid. The figures of the bench on the
extracted tile are in note 7.11.

7.16 Pixel setup time restated for the extracted front end
-----------------------------------------------------------

The plan set the pixel setup time near 1 us for the front end with its
0.49 pF input capacitor and left it to be restated for the final front
end. Drawn, each of the nine front ends on a line adds 18.4 fF of wiring
on its pixel net, and at the slow corner (worst-case capacitors) the line
settled to 0.116 mV of its level 1 us after a 0.5 V step, against the
0.1 mV of ``pixel_settling`` (``signoff run`` of commit 83c92d6); the line's
time constant is about 120 ns. Cause: the 1 us figure was set on the
schematic. Fix: the pixel setup time is 1.1 us for a 20 kohm driver with
nine front ends on the line. The ``setup`` bench steps the centre 1.1 us
before each release and gave 0.05 mV at slow (``signoff sim
signoff/monarc.toml setup --corner slow``, extracted front ends and centre
cell). The first ``function`` evaluation keeps the plan's 1 us precharge
after a 100 ns supply ramp, with the pixel sources at their levels from the
start, so its lines also settle for 1.1 us.

7.17 Time reversal in the test-mode co-simulation
-------------------------------------------------

At the crossings ss, 1.08 V, 85 C and ff, 1.08 V, 85 C (``make crossed``,
extracted tile) the ``testmode`` run logged 24 and 10 errors "time reversal
in Icarus Shim VPI", and the sign-off took no value from it, although the
checker passed all 18 steps at 1258.1 ns. ngspice had rejected a time step
that ended on a clock edge after d_cosim had already run Icarus to that
edge, and Icarus cannot step back. Cause: the transient ran with ngspice's
own step cap, 0.5 ns, so the step onto each clock edge was long enough to
be rejected. Fix: a 0.2 ns step cap in ``benches/testmode.sp``. In scratch
runs of the first 300 ns at ss, 1.08 V, 85 C the old deck logged 8 time
reversals and took 242 s, the new one none in 238 s. With the new deck the
whole run passed all 18 steps at 1258.1 ns without a time reversal at both
crossings (section 9) and at typical (``signoff sim signoff/monarc.toml
testmode --corner tt``).

7.18 Offset flips from three races
----------------------------------

The flag search of note 7.15 took 5 to 6 transients a sample and about
14,000 CPU-seconds over the 80 samples of the sign-off, more than half of
it. Cause: each flag was stepped 1 mV at a time from its estimate until it
changed. Fix: the race at 1.200 V estimates both flips from the mutex input
times at the nominal 4.5 ps per mV, one race goes to the next 1 mV grid
point past each estimate (one race when both fall on the same point), and
each flip is interpolated between the two races that enclose its time
zero. Because 4.5 ps per mV is the low end of the lead, the estimate race
lands past the flip, so each flag must read set in one of the two races and
clear in the other, which a stuck flag cannot. A flag that disagrees with
the sign of its own race's time difference has been decided by the mutex's
own offset; the centre then steps 1 mV at a time toward the flip until the
flag changes, and the flip is the midpoint. A sample fails on a flip beyond
25 mV, an unresolved flag, a time difference that moves the wrong way or
more than six races.

On the same 8 samples at typical and at slow (``signoff sim
signoff/monarc.toml offset --samples 8``, extracted front ends and centre
cell) every sample took 3 races against 5 or 6, and 459 and 712 CPU-seconds
against 1,366 and 1,390. Each flip agreed with the old flag bracket within
its +/-0.5 mV or within 0.94 mV where the old races themselves show the
mutex deciding up to 1.9 ps away from the time zero; read off the old
races, the time zeros agree with the new flips within 0.12 mV at typical
and 0.37 mV at slow. The sigmas of the 8 samples were 7.28 and 6.31 mV at
typical against 6.99 and 6.32 mV, and 10.44 and 9.71 mV at slow against
10.10 and 9.60 mV. At slow the lead is 6.3 to 7.1 ps per mV, so the
interpolated races can lie up to 23 mV apart, and the lead's curvature
costs up to about 0.3 mV. The races of a sample also run in one ngspice
session (``Session`` in ``benches/offset.py``), so the kit's models and the
netlist are read once for them: 52.9 and 54.9 CPU-seconds a sample against
58.4 and 57.5 with a process a race (typical, samples 1 and 2, run side by
side on the same machine).

7.19 Estimated wire loads of the drawn cells
--------------------------------------------

The drawn cells' schematics lost their estimated wire loads when they were
drawn, so the schematic view gave 2.54 pJ (``signoff sim
signoff/schematic.toml energy --corner tt``) on a schematic that the
specification does not describe. Putting the estimates back behind a
parameter in ``cells/mutex.spice`` failed that cell's LVS: signoff refuses
any ideal element in a drawn cell's schematic ("the schematic holds ideal
elements, which can't be drawn"). Fix: ``benches/wire_loads.py`` writes
each drawn leaf's schematic again into ``build/wired`` with 2 fF on every
internal net, 5 fF on ``arrival`` and on both grants and 2 fF on the tree
outputs, all behind ``wire_estimate``, and ``signoff/schematic.toml``
simulates those. ``control``, which is not drawn, carries its 2 fF
estimates in ``cells/control.spice``. With the estimates the schematic
gives 2.84 pJ (all pixels at 1.2 V; 1.48 pJ precharge, 1.37 pJ
evaluation) and no wrong flag in ``resolution``, where it had flagged the
centre at 1.197 V the maximum twice (both on ``signoff sim
signoff/schematic.toml`` at typical). The configuration sets
``arrival_wire`` to zero, because the neighbours' make-up wires of
``cells/tile.spice`` stand for the extracted centre's own arrival wire.

7.20 The planted source-side switch
-----------------------------------

The planted fault that moves the evaluate switch below the pixel device
raised the extracted energy row, which already fails without it, so the
faults check could not tell it apart. Fix: the fault is planted in
``signoff/schematic.toml`` and aimed at that view's energy row, which is
met. With the fault the schematic takes 3.65 pJ (all pixels at 1.2 V;
2.15 pJ precharge) against 2.84 pJ, because the floating pixel source and
its stack are charged from the supply in every precharge and dumped at
release (``signoff sim signoff/schematic.toml energy --corner tt`` on a
patched copy).

8 Layout
========

The mutex and both detectors are drawn by ``layout/centre.py`` from the
kit's PCells, with device sizes read from the cell netlists. The mutex is
drawn once and mirrored. Tree and replica use the same blocks in the same
orientation, and the arrival inputs are routed to equal length. The
schematics of the drawn cells lost their estimated wire loads, and
``signoff/monarc.toml`` simulates their extracted netlists. The table
below compares them with their schematics (typical).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - Slowest input to output, schematic and extracted
   * - ``mutex``
     - 165 um2
     - 21.4 fF
     - 0.158 and 0.256 ns (lone request to grant)
   * - ``first_arrival``
     - 993 um2
     - 99.3 fF
     - 204 to 206 and 249 to 254 ps
   * - ``last_arrival``
     - 852 um2
     - 67.7 fF
     - 153 to 158 and 177 to 185 ps

Equal routed length did not give equal load: the extracted input
capacitance runs from 3.66 to 5.25 fF in ``first_arrival`` and from 2.78
to 3.89 fF in ``last_arrival``, and three other routing rules made the path
balance worse. The extracted AND replica lagged its tree by 43 ps against
28 ps on the schematic, and the OR spread grew to 29.3 ps with a margin of
-1.2 ps (``skew`` bench, typical, first run on the extracted detectors).
The OR replica foot went from 2 to 3 um and the AND replica's tied devices
from 0.55 to 0.75 um. The ntap of each cell is drawn by hand, because the
kit's ntap1 PCell notches the buried layer that the DRC deck derives under
a wide NWell (NBL.a).

The front end stands in one pair of rows under its two capacitors. Five
pixel segments lie at the left under the pixel capacitor with the precharge
pMOS and three threshold fingers over them, then the fourth finger, the
first buffer with its foot, the clear device, the local precharge inverter
and the buffer chain, and at the right end the last segment beside the stop
switch and the cascode, so that ``falling`` reaches the stop switch across
one slot. The node is the long net and carries its own 74 fF plate. The
extracted wiring of the front end is given below, in fF
(``signoff extract signoff/frontend.toml``, before and after that order).

.. list-table::
   :header-rows: 1

   * - Net
     - First order
     - Present order
   * - ``sense``, ``sharp``
     - 12.8, 9.9
     - 10.0, 7.1
   * - ``rising``, ``falling``, ``arrival``
     - 3.3, 7.8, 2.1
     - 4.5, 7.8, 2.6
   * - ``precharge``, ``drain``, ``cascode``
     - 2.3, 0.5, 0.5
     - 4.4, 0.4, 0.5
   * - switching nets in all
     - 39.2
     - 37.4
   * - node, pixel
     - 11.9, 14.3
     - 17.0, 18.4

Most of what remains is coupling between neighbouring channel tracks and
the devices' own strips, so a further order gains little (one trial with
an extra slot gave 35.3 fF at 830 um2).

The centre cell places the front end, ``first_arrival`` and
``last_arrival`` in one row, unmirrored, on a shared vss rail, with a
routing channel over the detectors (vertical runs on Metal3, horizontal on
Metal4) and the two mutexes over the detectors' outputs, mirrored to each
other. Each arrival input port sits where its two arms to the detectors are
equal (42.1 to 48.6 um an arm), the centre's arrival runs two arms of
156.05 um, and each mutex is centred so that its two requests are equally
long. No route crosses the front end's capacitors. The cell measures
164.4 um by 40.5 um (6653 um2), DRC clean and LVS matched, and
``signoff/centre.toml`` holds its own rows: no wrong flag with every
neighbour 80 ps before or after the centre, and a flag delay of 0.53 ns at
typical (0.90 ns slow, 0.35 ns fast). At 40 ps the lone early or late
neighbour is decided wrongly at every corner, which is the detectors'
spread of note 7.14. The extracted loads are 26.1 fF on the centre's
arrival and 16.1 to 18.6 fF on each neighbour input, 4.6 to 5.6 fF of it
coupling to the input on the next track at 1.2 um spacing.

9 Crossed corners
=================

The locked corners pair the slow process with a low supply and cold, and
the fast one with a high supply and hot. ``make crossed`` runs each block's
shortest bench once at the crossings that the specification's ranges also
allow, from the configuration ``benches/crossed.toml``, which repeats the
locked limits where a bench has one and is not part of the sign-off. Its
view is that of ``signoff/monarc.toml``: every front end from its
extraction and the centre cell (front end, detectors, mutexes) from its
layout, capacitance only. The runs below are those of ``make crossed`` on
the committed design (``JOBS=4``), with ``testmode`` at ss, 1.08 V, 85 C
and ff, 1.08 V, 85 C run again after the fix of note 7.17.

The discharge of one front end on a pixel line with nine front ends, from
the evaluate edge to the arrival at VDD/2, and the ``centre`` bench (flags
with every neighbour 80 ps early or late, and the flag delay) are given
below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Discharge, pixel 0.7 V
     - Discharge, pixel 1.2 V
     - ``centre``: wrong flags, flag delay
   * - ss, 1.32 V, -20 C
     - 24.46 ns
     - 5.93 ns
     - 0, 0.52 ns
   * - ss, 1.08 V, 85 C
     - 25.07 ns
     - 9.14 ns
     - 0, 0.89 ns
   * - ff, 1.32 V, -20 C
     - 10.42 ns
     - 3.39 ns
     - 0, 0.33 ns
   * - ff, 1.08 V, 85 C
     - 10.51 ns
     - 4.88 ns
     - 0, 0.52 ns
   * - ss with bcs capacitors and resistors
     - 22.42 ns
     - 7.05 ns
     - 0, 0.90 ns
   * - ff with wcs capacitors and resistors
     - 11.64 ns
     - 4.38 ns
     - 0, 0.35 ns

On the schematic the same crossings discharged in 8.0 to 20.4 ns at 0.7 V.
The extracted front end's wiring (note 7.12) makes the slow discharges 2 to
5 ns longer, and at the slow process they miss the plan's 23 ns budget. The
sign-off now holds that budget as a row of its own, ``discharge_budget``,
at the slow process over both supplies and temperature extremes, where
``signoff sim signoff/monarc.toml discharge --corner slow`` gave 24.46 to
25.29 ns, the longest at 1.08 V, -20 C. The 30 ns ``valid_time`` row still
holds at all of them with at least 2.8 ns to spare (27.2 ns at ss, 1.08 V,
85 C), against the plan's 5 ns margin. A shorter discharge shortens the
lead of note 7.8 in proportion. The attempts are listed below (``signoff
sim signoff/monarc.toml`` with the ``discharge`` bench at the slow process,
and the ``lead`` and ``energy`` benches at typical, every front end and the
centre cell extracted; attempts 2 and 3 in scratch copies of the project,
redrawn by ``make layout``).

1. The design as it stands, node capacitor 7 um by 7 um: 25.29 ns,
   4.91 ps per mV, 3.62 pJ.
2. Node capacitor 6.5 um by 6.5 um: 23.31 ns, 4.73 ps per mV, 3.57 pJ.
3. Node capacitor 6 um by 6 um: 21.40 ns (met), 4.29 ps per mV, 3.53 pJ.

The budget is met only with a lead that falls further below its 5 ps per mV
and further from the 3 mV decision that the ``resolution_high`` row needs,
for less than 0.1 pJ of energy, so the design keeps the 7 um capacitor and
the row is listed in ``signoff/pending``.

The other short benches gave the figures below. Margins are in ps, OR then
AND, against at least 0.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``speed``: both flags valid, 0.705 V
     - ``skew``: replica bias less spread
     - ``testmode``
   * - ss, 1.32 V, -20 C
     - 25.4 ns
     - -1.95, -3.06
     - 18 steps, 1258.1 ns
   * - ss, 1.08 V, 85 C
     - 27.2 ns
     - -1.38, -4.65
     - 18 steps, 1258.1 ns
   * - ff, 1.32 V, -20 C
     - 11.0 ns
     - +0.68, -6.49
     - 18 steps, 1258.1 ns
   * - ff, 1.08 V, 85 C
     - 11.7 ns
     - +1.62, -11.0
     - 18 steps, 1258.1 ns
   * - ss with bcs capacitors and resistors
     - 24.0 ns
     - -0.25, +0.28
     - 18 steps, 1258.1 ns
   * - ff with wcs capacitors and resistors
     - 12.5 ns
     - +0.69, -9.32
     - 18 steps, 1258.1 ns

The ``speed``, ``centre`` and ``testmode`` rows hold at every crossing. The
detectors carry no resistor or capacitor of the kit, so their ``skew``
figures with crossed passives equal those of the locked slow and fast
corners. The skew margins are negative at most crossings as at the locked
corners, and the crossed rows are listed in ``signoff/pending`` beside the
locked ones. The OR margin is worst at ss, 1.32 V, -20 C (-1.95 ps), where
the OR tree's spread (28.3 ps) outgrows its replica's lead (26.4 ps).

10 Run time
===========

A whole-tile evaluation costs 15 to 50 s of one core, almost all of it in
the PSP model evaluations of about 750 devices (tile, fixture and line
loads), some 9 ms a Newton iteration and 1,500 to 3,500 iterations a race.
In a race at 1.2 V about 140 accepted time points fall in the 1.5 ns after
the release and 180 around the arrivals, whatever the step cap, so the
cost follows the number of races and the devices that switch in them. The
plan allows every simulation of ``make test`` 10,000 CPU-seconds, with
4,000 more kept for the model's benches. The sign-off of commit b86db25
summed about 27,000 CPU-seconds of runs in ``signoff/monarc.toml`` alone
(``offset`` 14,707, ``testmode`` 3,345, ``speed`` 2,301, ``function``
1,776, ``step`` 1,573, ``skew`` 981, ``setup`` 677, the rest 1,628).

10.1 Changes and their runs
---------------------------

Each change that can move a figure was run before and after at one corner,
on the extracted centre cell and front ends, with one ngspice thread a run.
CPU times are user seconds of one run on a machine shared with other runs,
so they carry about 10 % of noise.

*Cut-down line loads.* In a bench of one race from the precharge
operating point the eight loads on each line now carry only the part of
the front end that reaches the line before the arrival
(``benches/line_load.py``, 18 of 32 devices, ``benches/loads_race.spice``):
``step``, ``resolution``, ``lead``, ``tie``, ``offset`` and
``arrival_load``. Benches of consecutive evaluations (``function``,
``speed``, ``energy``, ``setup``, ``border``) keep the whole front ends
(``benches/loads_array.spice``). In the ``lead`` bench at typical the lead
at 1.2 V moved from 4.906 to 4.905 ps per mV, the lift from 44.22 to
44.27 mV, the line difference from 0.002 to 0.004 mV and the lead at 0.7 V
from 61.78 to 62.35 ps per mV, and the run took 38 s against 56 s. A first
cut that tied the threshold pMOS drain to ground moved the 1.2 V lead to
4.943 ps per mV and was not kept, and merging the load's pixel segments and
threshold fingers saved no time and moved the lift by 2 mV.

*No line loads in test mode.* Test mode keeps every evaluate switch off, so
``benches/testmode.sp`` carries no loads (``benches/loads_none.spice``):
627 s against 1,032 s at typical, with the same 18 steps and pass at
1258.1 ns.

*Looser solver tolerances where the figures do not move.* The table below
gives each trial at typical. ``reltol=1e-3`` moves the timing of races at
0.7 to 0.9 V far more than a tenth of their margins, so it is used only in
test mode, whose figures are step counts and a time set by the test clock.
``trtol=7`` moved every margin of the ``speed`` and ``function`` benches
by under a tenth, but in the clean-clone sign-off of commit a67cffe it
stopped the ``function`` run at fast (at the first release, on the control
block's ``hold`` node) and one ``speed`` run at ss, 1.32 V, -20 C with
"timestep too small", while both ran through at the configuration's
``trtol=1`` (scratch runs of the same decks). Both benches therefore keep
the configuration's tolerances.

.. list-table::
   :header-rows: 1

   * - Bench (point)
     - Setting
     - Figures before and after
     - CPU, s
     - Kept
   * - ``testmode`` (tt)
     - ``reltol=1e-3 trtol=7``
     - 18 steps, 1258.1 ns, unchanged; the same at slow, fast and the
       ss and ff crossings at 1.08 V, 85 C, with no time reversal
     - 627 to 338
     - yes
   * - ``testmode`` (tt)
     - ``trtol=7``
     - unchanged
     - 627 to 572
     - no
   * - ``speed`` (tt, 1.08 V, 85 C)
     - ``trtol=7``
     - valid 17.859 to 17.843 ns, every release within 0.03 ns, but
       "timestep too small" at ss, 1.32 V, -20 C
     - 134 to 92
     - no
   * - ``speed`` (tt, 1.08 V, 85 C)
     - ``reltol=1e-3 trtol=7``
     - one release 0.31 ns earlier, more than a tenth of the 2.8 ns
       margin at the slow point
     - 157 to 69
     - no
   * - ``function`` (tt)
     - ``trtol=7``
     - every centre margin within 3 %, the smallest 97.3 to 98.3 ps, but
       "timestep too small" at fast
     - about 590 to 364
     - no
   * - ``function`` (tt)
     - ``reltol=1e-3 trtol=7``
     - margins at 0.72 and 0.92 V up by 47 and 115 %
     - about 590 to 255
     - no
   * - ``step`` (tt, 1.32 V, 85 C)
     - ``trtol=7``
     - 0.7 V margins 280.0 to 314.8 ps (12 %)
     - 89 to 63
     - no
   * - ``step`` (tt, 1.32 V, 85 C)
     - ``reltol=1e-3 trtol=7``
     - 0.7 V races no longer timed
     - 89 to 42
     - no
   * - ``skew`` (tt)
     - step cap 20 or 50 ps instead of 10 ps
     - not compared
     - 380 either way
     - no

The generated decks now log each evaluation's centre margins at both
arbiters, which is what the ``function`` and ``step`` trials compare. The
trapezoidal method, the Sparse solver and a lower integration order saved
no time on the ``lead`` bench.

*Three races an offset sample in one session* (note 7.18): 53 to 55 s a
sample at typical and about 85 s at slow, against 130 to 190 s.

*Configurations side by side.* ``make test`` starts ``signoff/monarc.toml``
on every core and runs the schematic view and the drawn cells one after
another beside it on two, so their runs fill the cores that the longest
runs of the main configuration leave idle.

10.2 Result
-----------

On a clean clone of commit 2c754e1, on eight cores with nothing else
running, ``time make test`` gave 2,709 s of wall time, 18,746 s user and
105 s system: 18,851 CPU-seconds against 10,000. All six configurations ran
side by side, and the drawn cells and the schematic view ended well within
the main configuration's run. The table below gives each bench's runs and
the sum of their wall times from the same run. Ten runs shared the eight
cores while the short configurations ran, so the sum, 21,321 s, is above
the CPU time. The ``offset`` bench's own count is 6,532 CPU-seconds, 77 s a
sample at typical and 87 s at slow, against 54 and 89 s measured on a
machine that was not full (note 7.18).

.. list-table::
   :header-rows: 1

   * - Configuration and bench
     - Runs
     - Wall time of its runs, s
   * - ``monarc``: ``offset``
     - 80
     - 7,452
   * - ``monarc``: ``function``
     - 3
     - 2,419
   * - ``monarc``: ``speed``
     - 12
     - 2,290
   * - ``monarc``: ``step``
     - 12
     - 1,831
   * - ``monarc``: ``testmode``
     - 3
     - 1,634
   * - ``monarc``: ``skew``
     - 3
     - 1,439
   * - ``monarc``: ``setup``
     - 3
     - 880
   * - ``monarc``: ``border``, ``resolution``, ``energy``, ``tie``, ``lead``,
       ``discharge``
     - 3, 1, 1, 3, 3, 4
     - 463, 453, 416, 302, 220, 30
   * - ``schematic``: ``resolution``, ``energy``
     - 1, 1
     - 469, 430
   * - drawn cells: ``centre``, ``first_arrival``, ``last_arrival``,
       ``mutex``, ``frontend``
     - 3 each
     - 158, 154, 162, 82, 37

The planted source-side switch reruns the schematic energy row in a patched
copy, about 500 s more (514 s for the faults check in the run of commit
a67cffe). At this CPU time a two-core machine would need about 2.6 hours,
past CI's two; no two-core run was made.

10.3 Attempts at the budget
---------------------------

The budget of 10,000 CPU-seconds is missed. The attempts are listed below,
each a whole ``make test`` on a clean clone of the commit named, eight
cores, nothing else running.

1. Commit b86db25, before this section's changes: about 27,000
   CPU-seconds of runs in ``signoff/monarc.toml`` alone, 94 minutes of
   ``.ci/run`` on 6 cores.
2. Commit a67cffe, with every change of section 10.1 and ``trtol=7`` in the
   ``speed`` and ``function`` benches: 18,129 s user and 121 s system,
   2,851 s of wall time. The sign-off failed, because those two benches
   stopped with "timestep too small" at one point each.
3. Commit 2c754e1, the same with the ``speed`` and ``function`` benches at
   the configuration's tolerances: 18,746 s user and 105 s system,
   2,709 s of wall time, ``SIGNOFF OPEN`` for ``signoff/monarc.toml`` and
   ``SIGNOFF PASS`` for every other configuration.

With the model's benches and the flow added, the clean-clone ``make test``
of commit 18e1c61 took 20,090 s user and 145 s system and 3,110 s of wall
time, against the whole budget of 14,000 CPU-seconds, while two other
single-threaded simulations shared the machine. The model's benches and the
flow took about 3,100 of it, within their 4,000.

The benches of the specification's locked rows alone exceed the budget:
they take 80 offset samples of about three races, 48 step races, 48 speed
releases, 36 function evaluations, 12 resolution races, three energy patterns and
three test-mode sequences of 1.3 us, about 15,500 s of the run above,
before any row of the project's own. The miss is printed from
``signoff/pending`` under ``runtime:make_test``, with each bench's share.

``signoff sim --schematic`` on ``signoff/monarc.toml`` defines the front end
twice once the centre cell is listed, because the centre's schematic brings
its leaves along, and ngspice then refuses the line loads' m=8. The
schematic view therefore has its own configuration, ``signoff/schematic.toml``,
which leaves the centre cell to the decks' own include.

11 Real-number model
====================

11.1 Shape of the front-end fit
-------------------------------

The plan's branch equation, t(V) = t_0 + k / ln^2(1 + exp((V - V_t) /
(2 n U_T))), fits the line fixture's crossing times at 0.7 to 1.2 V within
0.65 % at typical (``signoff sim signoff/monarc.toml model --corner tt``),
but the fitted 2 n U_T sits at the search's upper bound of 0.25 V, with
V_t at 0.597 V and t_0 at 4.2 ns. Cause: over this range the pixel device
runs in moderate to strong inversion below the cascode and its series
segments, so the curve is close to square-law and the slope term is a
shape factor rather than the subthreshold slope. The form is kept, because
every fitted point lies within the 2 % that the bench requires and the
``agreement`` row holds between the points (0.56, 0.35 and 0.80 % at tt,
slow and fast, ``signoff sim signoff/monarc.toml agreement --corner
tt,slow,fast``). The datasheet states the parameters as a fit.

11.2 The planted grant swap and the drawn centre cell
-----------------------------------------------------

The plan plants the swapped grants in ``cells/centre.spice`` and expects a
model row to fail, because the model reads the flags' sense on the tile's
own wiring. In ``signoff/monarc.toml`` the centre cell is simulated from
its extraction, which a patch to the schematic does not reach, so the
fault would not be caught there (a scratch run with the extracted centre
replaced by the patched schematic turned ``max_sense`` to -1). Fix: the
``model`` bench and its three rows also run in ``signoff/schematic.toml``,
where the decks and the characterisation take the centre cell from its
schematic, and the fault is planted there. With the patch the model
flagged 0 of 185 maxima and gave 14,747 false flags (``signoff sim
signoff/schematic.toml model --corner tt`` in a patched copy), against 100
and 100 % and none without it.

11.3 Cost of a mismatch sample
------------------------------

The plan gives ``model_mismatch`` about 30 CPU-seconds a sample. With the
whole characterisation of the ``model`` bench in each sample (front end,
detector events, arbiter bisection, centre-cell races) and the tile race,
a sample at slow took 157 to 168 CPU-seconds, 6,500 for the 40 samples
(``signoff sim signoff/monarc.toml model_mismatch --corner slow --samples
2``). The detector event transient alone takes about 76 s at typical, and
a step cap of 25 ps instead of 10 ps left its cost unchanged (125 against
120 CPU-seconds for the ``model`` bench) while moving the tree delays by
0.2 to 0.3 ps, so the cap stayed at 10 ps. Fix: a mismatch sample fits the
front end at five levels and takes the trees from its own tile race with
every pixel at 1.2 V. The branches' own spread leaves one neighbour clearly
first and one clearly last, so each tree output gives a single-input path
delay with the sample's mismatch in it, and the replicas come from the
centre's arrival. Position and input-count terms and the arbiters' offset
(0.24 ps at typical) are left at zero there. The flags' senses are read
from the same race where both arbiters saw at least 10 ps, and from one
more race with the centre 30 mV up otherwise. The same two samples then
took 65 and 86 CPU-seconds and gave 0.54 and 58.9 % of maxima flagged
(mean 29.7 %, against 29.2 % with the whole characterisation). In the
clean-clone ``make test`` of commit 18e1c61 the 40 samples took 2,456
CPU-seconds and flagged 50.6 % of maxima on average. The row is a stretch
row and follows the decision offset (about 10 mV sigma at slow).

11.4 Replay of the tightest extrema
-----------------------------------

``make replay`` runs the 3x3 neighbourhoods of the test image's 20
tightest maxima and 20 tightest minima on the tile at typical (every front
end and the centre cell extracted), each a race from the precharge
operating point with the nine pixel sources at the image's volts, in four
sessions side by side, and compares the flags with the model's, fitted in
the same run. The margins run from 0.013 to 0.40 mV (maxima) and 0.055 to
0.56 mV (minima). No flag differed from the model's or from the exact
comparison (``signoff sim signoff/monarc.toml replay --corner tt``, 1,173
CPU-seconds of races and about 130 of characterisation, 6 minutes 41
seconds on four cores). The OR replica's lead of about 35 ps favours the
centre by about 7 mV at 1.2 V, and the AND replica's lag of about 15 ps
by about 3 mV, so both tight cases resolve toward the centre. On the
revised front end of section 12 the same run again gave no flag that
differed from the model's or from the exact comparison (commit d685003,
1,230 CPU-seconds of races).

12 Front end without a series stop
==================================

12.1 Split of the drawn design
------------------------------

``make mismatch-split`` splits the decision's mismatch on the extracted
tile. Each sample runs one race of the tile with every pixel at 1.2 V and
one race of a line fixture that holds a copy of the extracted front end
for each device group, mismatched in that group alone (the kit's
``mm_ok=0`` on every other device), plus copies with every device and with
none mismatched. The decision at each arbiter is split into the front
ends' part (the earliest or latest neighbour's arrival against the
centre's) and the detectors' part (tree path less replica), which add up to
it exactly. The arbiter's own offset is bisected on the mutex leaf with its
mismatch, so it is an instance apart from the centre's. The figures of the
design as drawn before the revision (commit cd7cd8a, 40 samples at each
corner, seeds 1 to 40 at both) are given in the following tables, in ps
and in mV at the pixel through the lead of the fixture (5.08 ps per mV at
typical, 6.79 at slow).

.. list-table::
   :header-rows: 1

   * - Part
     - Maximum, tt
     - Minimum, tt
     - Maximum, slow
     - Minimum, slow
   * - Front ends
     - 45.3 ps, 8.92 mV
     - 41.1 ps, 8.09 mV
     - 82.5 ps, 12.16 mV
     - 84.2 ps, 12.41 mV
   * - Detectors
     - 9.4 ps, 1.86 mV
     - 8.2 ps, 1.62 mV
     - 18.2 ps, 2.68 mV
     - 13.0 ps, 1.92 mV
   * - Arbiter (leaf)
     - 1.6 ps, 0.32 mV
     - 1.7 ps, 0.33 mV
     - 2.9 ps, 0.43 mV
     - 3.0 ps, 0.44 mV
   * - Whole decision
     - 40.4 ps, 7.95 mV
     - 39.9 ps, 7.86 mV
     - 77.7 ps, 11.46 mV
     - 80.0 ps, 11.78 mV

.. list-table::
   :header-rows: 1

   * - Device group of the branch
     - tt
     - slow
   * - Pixel segments
     - 13.6 ps, 2.68 mV
     - 16.0 ps, 2.35 mV
   * - Cascode
     - 6.9 ps, 1.35 mV
     - 8.4 ps, 1.24 mV
   * - Series stop switch
     - 21.7 ps, 4.27 mV
     - 49.8 ps, 7.34 mV
   * - Threshold pMOS
     - 7.0 ps, 1.38 mV
     - 7.8 ps, 1.15 mV
   * - First buffer and foot
     - 7.4 ps, 1.46 mV
     - 9.5 ps, 1.40 mV
   * - Latch, clear and reset
     - 2.3 ps, 0.45 mV
     - 1.8 ps, 0.27 mV
   * - Other buffers
     - 3.3 ps, 0.65 mV
     - 5.7 ps, 0.84 mV
   * - Precharge pMOS
     - 2.1 ps, 0.41 mV
     - 1.4 ps, 0.21 mV
   * - Test nMOS
     - 0.1 ps, 0.02 mV
     - 0.1 ps, 0.01 mV
   * - Capacitors
     - 4.0 ps, 0.79 mV
     - 5.5 ps, 0.81 mV
   * - Root sum of the groups
     - 29.0 ps, 5.72 mV
     - 55.0 ps, 8.11 mV
   * - The nine tile arrivals, pooled
     - 31.0 ps, 6.10 mV
     - 61.2 ps, 9.02 mV

The series stop switch is the largest group at both corners, as the
design review found (R16). The detectors' part is not their mismatch
alone: a tree's path delay depends on how closely its inputs arrive, so
it correlates negatively with the front ends' part (-0.60 and -0.24 at
typical), which is why the front ends' part exceeds the whole decision.
The clean figure for the detectors remains the run with only them
mismatched (2.3 and 1.7 ps on the schematic, R17). The decision comes to
1.30 times the pooled branch sigma. The samples took 2,083 CPU-seconds at
each corner (about 52 s a sample with three at once).

12.2 Stop through the cascode's gate
------------------------------------

The series stop switch is gone, so the cascode's source is the pixel
stack's drain and no minimum-length device carries the discharge current.
The cascode's gate (``enable``) takes ``evaluate`` through a transmission
gate (0.5 um by 0.13 um each, gated by ``falling`` and ``rising``) until
the branch fires, and a 0.3 um pull-down gated by ``arrival`` takes it low
80 ps after the arrival, one stage after the transmission gate has opened,
so the pull-down never draws on the shared ``evaluate`` net. The
transmission gate passes a full low level, so precharge, test mode and the
power-up ramp keep the cascode off (at most 18 mV on its gate in
precharge, 6 mV in test mode and 57 to 100 mV during the supply ramp, line
fixture, schematic, at every corner). The drain sits at 0.651 V during a
1.2 V race at typical, against 0.584 V under the switch.

The figures of the attempts are listed below. Each is on the schematic: a
line fixture of one front end on 20 kohm and 10 fF with eight loads, only
that front end mismatched, 40 samples, its time from ``evaluate`` to
``arrival`` referred to the pixel through the fixture's own lead, and the
tile's lead, lift, slowest discharge at 0.7 V (ss, both supplies and both
temperature extremes) and energy on the schematic view with its wire
loads. The design with the series switch gave 30.95 ps at 3.83 ps per mV
(8.08 mV) at typical and 63.49 ps at 5.56 ps per mV (11.42 mV) at slow in
the same fixture, against the branch budget of 3.7 mV.

1. A NAND2 of ``evaluate`` and ``falling`` with an inverter on the
   cascode's gate: 23.1 ps over 80 samples (4.78 mV) at typical, 4.90 mV
   at slow. Lead 4.63 ps per mV, lift 47.4 mV, discharge 22.86 ns, energy
   3.021 pJ, so the gate's own nets cost the energy row. On the extracted
   front end (drawn by ``layout/centre.py``) the tile's lead was 5.40 ps
   per mV and the extracted energy 3.95 pJ against 3.63 pJ before.
2. Attempt 1 with the cascode at 3 um by 1.6 um: 4.02 mV at typical and
   3.79 mV at slow, lead 5.26 ps per mV, but the discharge took 24.45 ns.
3. Attempt 2 with nine pixel segments of 1.2 um by 1.8 um (2.25 times the
   gate area at the same W/L) and a 27 um pixel capacitor: 14.46 ps, but
   the fixture's lead fell to 3.11 ps per mV (4.65 mV), 4.39 mV at slow,
   tile lead 3.20 ps per mV. More pixel gate area at the same W/L cost
   more lead than it saved in sigma, because more of the node's charge goes
   into the pixel channel and drain at release. This goes against the
   plan's remedy for the pixel term (review R17).
4. The transmission gate above with every size kept (the design as it
   stands): 24.2 ps over 80 samples at 4.49 ps per mV (5.38 mV) at
   typical, 33.0 ps at 5.84 ps per mV (5.65 mV) at slow; lead 4.92 ps per
   mV on the schematic (``signoff sim signoff/monarc.toml lead --corner tt
   --schematic``), lift 44.5 mV, discharge 22.49 to 22.79 ns, energy
   2.892 pJ on the schematic with its wire loads (``signoff sim
   signoff/schematic.toml energy --corner tt``). Drawn and extracted
   (commit e77b1d4): lead 5.54 ps per mV, lift 47.8 mV, line difference
   0.063 mV and 3.89 pJ (``signoff sim signoff/monarc.toml lead`` and
   ``energy``, typical).
5. Attempt 4 with the cascode at 2.1 um by 1.15 um and a 6.7 um node
   capacitor: 5.06 mV at typical, within sampling error of attempt 4.
6. Attempt 4 with the cascode at 3 um by 1.6 um and a 6.5 um node
   capacitor: 4.78 mV at typical and 4.70 mV at slow, lead 5.07 ps per
   mV, lift 47.7 mV, discharge 22.47 ns, but 3.036 pJ on the schematic
   energy row, which the design as it stands meets.

With the switch gone the cascode is a main term of the branch (11.3 ps of
24.2 at typical, 21.2 ps at slow, where it is the largest), beside the
pixel segments (17.2 and 19.5 ps) and the threshold pMOS (11.0 and
12.0 ps). Its gate's own mismatch moves the release by 2.6 ps. None of the
attempts reaches the 3.7 mV branch budget. Attempt 4 is the design as it
stands, because it keeps the schematic energy row that attempts 1 and 6
lose. On the schematic its lead is under 5 ps per mV, but on the extracted
tile it is above (note 12.3).

12.3 Operating point at ss, 1.08 V, -20 C
-----------------------------------------

With the revised front end drawn and extracted, the ``speed`` bench's
operating point failed at ss, 1.08 V, -20 C with the centre at 0.700 V
(gmin and source stepping failed, then "timestep too small" in the
transient operating point), although the 0.710 V case of the same run
converged. A line fixture of the schematic front end failed its operating
point at that corner too. Cause: ngspice's gmin and source stepping did not
close on the revised front end at that corner; which node holds them back
was not found. Fix:
``rshunt=1e12`` in the configuration's options, which puts 1 pA per volt
on every node, a thousandth of the pixel input's smallest gate current
there (0.04 nA). With it, the failing point converged at 27.68 ns and the
other three points of the slow process gave 26.483, 28.153 and 27.401 ns
against 26.483, 28.153 and 27.402 ns without it (``signoff sim
signoff/monarc.toml speed --corner slow --at vdd=1.08,1.32 --at
temp=-20,85``, extracted).

The same runs put the revised front end's ``valid_time`` at 28.15 ns at
ss, 1.08 V, 85 C against 27.23 ns before. Its discharge at 0.7 V, slow
process, takes 25.6 to 26.3 ns (``discharge`` bench, extracted) against
24.5 to 25.3 ns, although the schematic gave 22.5 to 22.8 ns: the
extracted node carries about 17 fF of wiring, and the node approaches the
drain's level more closely before the trip (49 mV of margin at 0.7 V and
slow on the schematic).

12.4 Split of the revised design
--------------------------------

``make mismatch-split`` on the revised front end, drawn and extracted
(40 samples at each corner, seeds 1 to 40; the stop group is now the gate
that drives the cascode's gate), gave the figures below, in ps and in mV at
the pixel through the fixture's lead (5.77 ps per mV at typical, 6.89 at
slow). The slow samples ran with ``rshunt=1e12`` (note 12.3); without it 5
of them failed their operating point.

.. list-table::
   :header-rows: 1

   * - Part
     - Maximum, tt
     - Minimum, tt
     - Maximum, slow
     - Minimum, slow
   * - Front ends
     - 27.1 ps, 4.69 mV
     - 23.8 ps, 4.13 mV
     - 35.6 ps, 5.17 mV
     - 31.9 ps, 4.63 mV
   * - Detectors
     - 11.4 ps, 1.98 mV
     - 7.3 ps, 1.27 mV
     - 15.3 ps, 2.22 mV
     - 9.2 ps, 1.33 mV
   * - Arbiter (leaf)
     - 1.6 ps, 0.28 mV
     - 1.7 ps, 0.29 mV
     - 2.9 ps, 0.42 mV
     - 3.0 ps, 0.43 mV
   * - Whole decision
     - 25.1 ps, 4.36 mV
     - 24.0 ps, 4.17 mV
     - 32.9 ps, 4.77 mV
     - 31.5 ps, 4.58 mV

.. list-table::
   :header-rows: 1

   * - Device group of the branch
     - tt
     - slow
   * - Pixel segments
     - 18.3 ps, 3.17 mV
     - 18.5 ps, 2.68 mV
   * - Cascode
     - 13.5 ps, 2.33 mV
     - 23.4 ps, 3.40 mV
   * - Gate of the cascode's gate
     - 2.5 ps, 0.43 mV
     - 4.7 ps, 0.68 mV
   * - Threshold pMOS
     - 9.2 ps, 1.60 mV
     - 9.7 ps, 1.41 mV
   * - First buffer and foot
     - 9.5 ps, 1.65 mV
     - 11.0 ps, 1.59 mV
   * - Latch, clear and reset
     - 3.0 ps, 0.52 mV
     - 2.7 ps, 0.39 mV
   * - Other buffers
     - 4.1 ps, 0.71 mV
     - 6.8 ps, 0.98 mV
   * - Precharge pMOS
     - 2.0 ps, 0.34 mV
     - 1.2 ps, 0.18 mV
   * - Test nMOS
     - 0.1 ps, 0.01 mV
     - 0.1 ps, 0.01 mV
   * - Capacitors
     - 4.4 ps, 0.76 mV
     - 5.4 ps, 0.79 mV
   * - Root sum of the groups
     - 27.3 ps, 4.73 mV
     - 34.8 ps, 5.05 mV
   * - Every device
     - 20.4 ps, 3.54 mV
     - 28.1 ps, 4.07 mV
   * - The nine tile arrivals, pooled
     - 23.2 ps, 4.03 mV
     - 29.7 ps, 4.30 mV

Without the series switch the decision's sigma falls from 7.95 and 7.86 mV
to 4.36 and 4.17 mV at typical and from 11.46 and 11.78 mV to 4.77 and
4.58 mV at slow, under the 5 mV rows but above the plan's 4.5 mV budget at
slow. The lead at 1.2 V rises on the extracted tile (5.77 ps per mV in the
fixture against 5.08), which is most of the gain at typical. The branch is
at 4.0 and 4.3 mV (pooled arrivals), above its 3.7 mV budget, with the
pixel segments and the cascode as its largest terms; the cascode is the
largest at slow. The detectors' part does not fall, as expected, and stays
within about 2 mV of which most is the correlation of note 12.1 rather
than their own mismatch. The run took 1,851 CPU-seconds at typical and
2,191 at slow.

12.5 Offset rows of the revised design
--------------------------------------

The clean-clone ``signoff run`` of commit d685003 gave the ``offset`` rows
5.37 mV (maximum) and 5.65 mV (minimum) at typical and 5.76 and 6.27 mV at
slow, every one of the 80 samples with a figure, against 5 mV and against
8.81, 8.02, 9.97 and 9.56 mV with the series switch. The split of note
12.4 had put the decision at 4.36, 4.17, 4.77 and 4.58 mV. The two runs
draw their mismatch independently, because their decks differ, and each
40-sample sigma carries about 11 % of sampling error, so they lie about
two sampling errors apart; the offset bench also adds the centre's own
arbiter offset (about 0.3 mV). The rows stay open. The branch is the
bound: at 4.0 to 4.3 mV it is above the plan's 3.7 mV, and the pixel
segments, the cascode and the threshold stage are the terms that its
resize must take down. The same run met the lead (5.545 ps per mV), the
release lift (47.8 mV), ``valid_time`` (28.15 ns at ss, 1.08 V, 85 C), the
model rows and every row met before, and gave 3.89 pJ on the extracted
energy row and 66.0 % on the mismatch stretch row.

13 A centre beaten by one neighbour
===================================

13.1 The replica beyond the spread
----------------------------------

The ``resolution`` and ``step`` decks now hold, at each level set, the
centre between one or two neighbours beyond it and the rest of the
neighbourhood behind it: for ``flag_max`` one neighbour above the centre on
the slowest and on the fastest OR input and the two slowest and two
fastest OR inputs together, the other neighbours below it; for
``flag_min`` one neighbour below the centre on the slowest and on the
fastest AND input, the rest above it. The inputs are those of the
``skew`` bench's single-input paths on the extracted detectors at typical
(OR 2 and 7, pairs 2 and 1 and 7 and 8; AND 2 and 8). The levels are
1.194, 1.197 and 1.200 V and 0.700, 0.702 and 0.705 V in the resolution
decks, and 1.180, 1.190 and 1.200 V and 0.700, 0.705 and 0.710 V in the
step deck.

On the detectors of note 7.14 (OR replica foot 3 um and head 1.4 um
against 1 um and 1.2 um in the tree, AND replica tied devices 0.75 um
against 1 um) those patterns failed. ``signoff sim signoff/monarc.toml
resolution --corner tt`` (extracted) gave ``wrong_high`` 2: with 1.200 V
on input 2 or on input 7, the centre at 1.197 V and the rest at 1.194 V,
``centre_first`` came 5.1 and 6.1 ps before ``first``. The same patterns
with two competitors were decided right by 0.2 ps. On the schematic with
its wire loads (``signoff/schematic.toml``) ``wrong_high`` was 4: the
same two by 4.1 ps, and the lone lower neighbour on AND input 2 or 8,
where ``centre_last`` came 8.9 and 8.3 ps after ``last``. The ``step``
deck at tt, 1.08 V failed the 10 mV lone competitor at both temperatures
by 16 to 20 ps. Slow and fast were not run on that design.

Each replica had been set to beat every path through its tree, eight
inputs together included, as plan section 2 and review R2 ask. A near tie
is decided by the arrival difference against the tree's delay for the
pattern at hand. That delay is longest for a lone competitor whose
neighbours arrive while the tree is still switching, and shortest for
several competitors together. At typical the two differ by 25 to 30 ps
through the OR tree and 14 to 20 ps through the AND tree, more than the
13 to 17 ps that 3 mV is worth at 1.2 V. A bias beyond the whole spread
therefore flags a centre that one neighbour beats by 3 mV. This shows the
plan wrong. The replica must lie inside the spread, between the fastest
path that a winning centre meets and the slowest that a losing centre
meets, each against the lead of the step in question. A tie of all nine
then raises neither flag. The ``skew`` bench's rows keep the plan's rule
(bias at least 2 ps above the spread) and are listed as missed.

13.2 Attempts on the trees
--------------------------

The trees were revised in a scratch harness of both detectors and both
mutexes, each arrival driven by a copy of the front end's last two
inverters with 18 fF of wire (5 fF on the schematic view), run at the
corner named. Each pattern of the resolution and step decks was mapped to
arrival times through a fixed lead: 4.5 ps per mV at typical, and for the
10 mV patterns 3.4 ps per mV at ff, 4.8 at tt and 6.7 at ss, the least of
each process in the ``lead`` bench's twelve points. Each pattern started
from the operating point, as in the benches. For each flag the harness
gives the least margin among the patterns where the flag must stay low
and among those where it must rise. Their mean is the margin left once
the replica sits in the middle, called the balanced margin below, and
half their difference is the shift of the replica that puts it there.
The harness is not kept.

1. The drawn trees, the OR replica's foot cut to 2.4 or 2.5 um: a
   balanced margin of 5.3 ps at typical on both views for the OR tree.
   At ff, 1.08 V the 10 mV lone competitor was lost by 1.5 to 3.5 ps
   with the same replica, because the other seven arrive 70 to 100 ps
   later, while the head-limited NAND2 is still rising, and hold it back
   (a lone input with the rest 100 ps behind came 15 ps later than with
   the rest 400 ps behind). The exact copy of the AND path needed a
   replica 2.6 ps faster on the schematic and 16.4 ps slower extracted.
   The early inputs connect stack nodes to the wait node, which droops by
   the charge those nodes take. The replica's tied inputs never do that,
   and the schematic puts 2 fF on each of the eighteen stack nodes where
   the layout has 0.36 fF.
2. Trees without feet or heads, NOR4 inputs 2 to 3 um: several inputs
   together came 27 to 38 ps early against a lone one, and the OR tree's
   two views needed replicas 10 ps apart.
3. 56 OR sizings drawn at random (inputs 1 to 2.5 um, feet 0.8 to 3 um
   and 0.13 to 0.5 um long or none, heads or none, NAND2 and buffer
   sizes), schematic view, AND tree fixed: the balanced margin at typical
   stayed between 5.2 and 6.1 ps in every one, because the lone
   competitor and four competitors together 3 mV ahead of the centre
   differ by about 16 ps through any of them. The sizings differed in how
   far the 10 mV patterns at ff and tt, 1.08 V moved the replica's ideal
   place.
4. The design as it stands. OR tree: inputs 2.5 um over a 1.5 um foot,
   NAND2 2 um under a 2 um head, pull-up legs 0.3 um, buffers 0.8 um and
   2 um. OR replica: foot 4.5 um and head 1.55 um. AND tree: legs 3 um,
   NOR2 2 um, buffers as the OR tree's. AND replica: tied devices 2 um.
   The wide legs make the stack's own capacitance outweigh the stack
   nodes' estimate, and the two views then lie within 2.2 ps of each
   other once each is taken at its own lead (4.3 ps per mV on the
   schematic, 5.5 extracted). Balanced margins: OR 5.3 and 6.2 ps, AND
   5.9 and 7.4 ps.

The plan's spread budget of 5 ps was not reached by any of them.

A second evaluation 10 ns after a full one finds the AND tree's floating
stack nodes about 0.2 V below ground and its NOR2's series nodes about
0.16 V above VDD, where the operating point leaves them at 0.01 to
0.08 V and 1.16 V. In the harness that moved the AND tree's balance by
7 ps extracted and 11 ps on the schematic, the tree being faster in the
second evaluation. The benches start every race from the operating point
as plan section 4 asks, and the ``function`` bench's consecutive
evaluations keep their 20 mV margins. No bench yet holds a 3 mV pattern
after a previous evaluation, and the effect is not closed.

13.3 The revised trees in the tile
----------------------------------

The revised OR tree's quiet nodes take 2.4 ns to recover after every
input falls at slow (1.5 ns at typical), against 1.3 ns before, because
the pull-down drains are wider and the legs narrower. The tile precharges
for at least 10 ns, but the ``skew`` stimulus left 1.5 ns, in which the
OR outputs did not return low between events at slow and the bench
gave no value. The ``skew``
events are now 4.5 ns apart and the model's characterisation events
4.7 ns apart, which leaves 3 ns.

The ``signoff run`` of the revised design on a clean clone (commit
9cd919b) decided every pattern of the ``resolution`` decks on both views
and of the ``step`` deck at its twelve points. The least margins at the
arbiters were 2.5 ps for ``flag_max`` extracted (the centre at 1.200 V
against four neighbours at 1.197 V) and 5.0 ps for ``flag_min`` on the
schematic (a lone neighbour at 1.194 V on input 2), and in the 10 mV
patterns 2.9 ps at ff, 1.08 V, 85 C (a lone neighbour at 1.200 V on input
7). A lone neighbour 3 mV beyond the centre now beats it at the arbiter by
10.1 to 11.0 ps extracted and 6.8 ps on the schematic for ``flag_max``,
and by 8.9 to 9.5 ps and 5.0 to 5.7 ps for ``flag_min``. All nine pixels equal raised neither flag at any corner.
The ``skew`` bench gave spreads of 25.4 ps (OR) and 14.1 ps (AND) at
typical, biases of 2.2 and 4.3 ps, and arbiter edge mismatches of 1.37 and
0.78 ps. ``valid_time`` was 28.1 ns, the lead 5.715 ps per mV at typical,
and the model rows 100 %, 100 % and 0 on both views.

The wider AND legs and OR inputs add gate charge on every arrival net.
The schematic energy is 2.986 pJ against 3 pJ, from 2.89 pJ, and the
extracted energy 3.99 pJ, from 3.89 pJ. The offset rows gave 5.17 and
5.87 mV at typical and 5.69 and 6.56 mV at slow, against 5.37, 5.65, 5.76
and 6.27 mV before, each within the 11 % sampling error of 40 samples.
Their means moved to +3.0 and -7.9 mV at typical, because the offset
bench puts all eight neighbours at 1.2 V, where each tree is at the fast
(OR) or slow (AND) end of its spread. The stretch row with mismatch fell
from 66.0 to 46.7 %, because the earlier OR replica flagged a centre up to
about 6 mV below a lone competitor. One slow mismatch sample stopped the
offset bench's precharge ramp with "timestep too small", and that run's
step cap is now 0.5 ns.

14 A centre ahead of many close neighbours
==========================================

14.1 The crowd patterns and the time step
-----------------------------------------

On the detectors of note 13 the centre at 1.200 V lost to seven neighbours
at 1.197 V and one at 1.194 V: ``flag_max`` stayed low. The seven arrive
together 10 to 15 ps after the centre, where the OR tree is at its fast
end, so they beat a replica placed for the lone competitor. The
``resolution`` and ``step`` decks now hold this pattern with the lone far
neighbour on input 1 and on input 7, and its mirror for ``flag_min`` (the
centre at the low level, seven at the middle one and one at the high
one), at 1.194, 1.197 and 1.200 V and 0.700, 0.702 and 0.705 V, and as
10 mV steps at 1.2 V and 5 mV steps at 0.7 V.

The decks ran with a 0.5 ns cap on the time step, which moved the arbiter
margins by more than a picosecond. One crowd pattern on the extracted tile
at typical gave -2.00 ps at 0.5 ns, -2.41 ps at 100 ps, -2.54 ps at 50 ps,
-3.06 ps at 30 ps, -3.38 ps at 20 ps and -3.20 ps at 10 ps. The
``resolution`` and ``step`` decks now cap the step at 20 ps. A race then
takes about 13 CPU-seconds on an idle core, against 12 s at 0.5 ns.

14.2 Make-up wires
------------------

The neighbours' arrival wires in ``tile.spice`` were made up to 26.1 fF,
the centre's arrival in an earlier extraction. The redrawn centre cell
carries 28.8 fF on ``arrival0``, and each wire is now made up to it from
the extraction of each input net in the same cell (``signoff extract
signoff/monarc.toml centre``, every capacitor on the net summed). A
change of the detectors changes these nets, so the values follow the
drawn cell. On the detectors of note 13, with all nine pixels at 1.2 V,
the neighbours still arrived 0.7 to 5.0 ps before the centre at typical. Adjacent arrival inputs in
the centre cell couple by 4.5 to 5.5 fF. Turning those couplings into
ground capacitance in a copy of the extraction spread the neighbours'
arrivals over 1.4 ps instead of 4.3 ps in that pattern, but moved the
lone-competitor and crowd margins alike (by 7.5 and 8.0 ps), so the
coupling is not what limits a near tie.

14.3 Attempts on the OR and AND trees
-------------------------------------

Each attempt below was run on the tile at typical with the patterns that
bound each flag's window: the centre at 1.200 V against eight neighbours
at 1.197 V, and against seven at 1.197 V and one at 1.194 V on input 1
(``flag_max`` must rise); the centre at 1.197 V with one neighbour at
1.200 V on input 2 or 7 and the rest at 1.194 V (it must not); and the
mirror cases for ``flag_min``. Each ran at a 20 ps step cap on the
extracted view (the whole centre cell drawn and extracted) and on the
schematic with its wire loads. A margin is the 50 % crossing of the tree
output less that of the replica, signed so that a positive margin raises
the flag. The window of a flag is the least margin where it must rise
less the least one where it must not, and half of it is the most that a
replica placed in its middle leaves.

1. The feet and heads moved next to the outputs (the NOR4's shared device
   between the quiet node and the inputs, the NAND2's between ``any`` and
   its pMOS pair), so that late inputs couple into a node held by the
   first one: an OR window of 5.1 ps extracted against 5.45 ps before. A
   split of the OR path by stage (extracted, typical) put 6.6 ps of the
   difference between eight inputs together (208 to 210 ps from the
   arrival to ``first``) and a lone input (227 to 229 ps) in the NOR4,
   6.6 ps in the NAND2 and 4 to 6 ps in the buffers, whose input edge is
   faster with both pMOS on.
2. The replicas of note 13 moved to the middle of the windows (OR replica
   head 1.725 um, AND replica tied devices 1.75 um): every bounding
   pattern decided on both views, with least margins of 1.7 ps (OR) and
   0.3 ps (AND, extracted). The schematic energy in repeated evaluation
   was 3.027 pJ. The AND windows of the two views lay 7 ps apart.
3. The AND legs narrowed from 3 to 2.2 um and both replicas re-centred
   (OR head 1.63 um, AND tied devices 1.43 um): 2.971 pJ on the
   schematic, and the whole ``resolution`` deck decided on both views,
   but the AND windows of the two views lay 8 to 9 ps apart, so no
   replica left more than about 0.6 ps on both. The least AND margin of
   that run was 0.07 ps (extracted, the crowd pattern's mirror with the
   lone neighbour on input 7).

A schematic run with 24 fF instead of 5 fF on each arrival moved the AND
window by 4.9 ps and the OR window by 2.2 ps. The drawn arrival nets carry
about 28 fF of wiring inside the centre cell, so their edges are slower
than the schematic's, and a four-high stack whose gates all ramp together
is slowed most by a slow ramp.

4. The AND tree's first level as four NAND2 (two-high stacks, 1.2 um)
   and its second as a NOR4 (four-high pMOS stack, 2.6 um), the replica
   copying one path with its other inputs tied on (0.96 um nMOS, 2.07 um
   pMOS), and the OR replica's head 1.515 um. The schematic run with
   24 fF arrivals moved this AND window by 2.3 ps instead of 4.9 ps, the
   two views' windows lay within about 3 ps, and the whole ``resolution``
   deck was decided on both views with least margins of 2.5 ps (OR) and
   3.4 ps (AND), at 2.964 pJ on the schematic. But the ``step`` deck at
   ss, 1.08 V, -20 C lost the 10 mV step below eight equal neighbours:
   ``centre_last`` came 14.3 ps before ``last``. With every wait node
   falling together, the four-high pMOS stack is slowed far more at that
   corner than the replica, whose other three pMOS are already on. The
   change is not kept, because the step row holds at every corner with
   the NAND4 tree.

5. Attempt 3 in a clean-clone run (commit 4c83a79) decided every
   ``resolution`` pattern on both views, but lost the lone competitor
   10 mV beyond the centre at ff, 1.08 V, at both temperatures, by 1.4 to
   3.3 ps. The OR window there is about 14 ps wide, but its middle lies
   10 ps away from that at typical and 1.2 V, because the other
   neighbours, 20 mV behind the competitor, land while the slower tree is
   still switching. A replica on the tree's own 1.5 um foot, with the
   head widened to 3.4 um to bring it back to the window at typical,
   follows the tree better over supply and temperature: in the bounding
   patterns it left 1.4 ps (``flag_max``, extracted) and 1.0 ps (schematic)
   at typical and 1.1 and 1.9 ps for the lone 10 mV competitor at ff,
   1.08 V, -20 and 85 C. This is the design as it stands, with the AND
   replica's tied devices at 1.40 um.

14.4 The design as it stands
----------------------------


The OR tree keeps its 2.5 um inputs over a 1.5 um foot and its NAND2 under
a 2 um head. The OR replica has the tree's 1.5 um foot and a 3.4 um head.
The AND tree's NAND4 legs are 2.2 um and the AND replica's tied devices
1.40 um. The neighbours' make-up wires follow the drawn centre's 28.8 fF
arrival.

The clean-clone run of commit fa60443 decided all 32 patterns of the
``resolution`` deck on both views and all 24 of the ``step`` deck at its
twelve points. The least margins at the arbiters were 1.2 ps
(``flag_max``) and 0.19 ps (``flag_min``) extracted at 3 mV, 0.93 and
0.80 ps on the schematic, and 0.79 ps at 10 mV (ff, 1.08 V, -20 C). The
0.19 ps case is the centre at 1.194 V against seven neighbours at 1.197 V
and one at 1.200 V on input 7, and it lies within the arbiter's fitted
offset of 0.24 ps. The energy in repeated evaluation was 2.973 pJ on the
schematic and 3.98 pJ extracted, and the offset sigmas 5.15 and 5.71 mV at
typical and 5.57 and 6.28 mV at slow, none worse than before. The ``skew``
bench gave spreads of 25.7 and 15.1 ps, biases of 4.1 and 8.6 ps, and an
OR arbiter edge mismatch of 2.53 ps against its 2 ps row, because the
replica's wider head gives ``centre_first`` a faster edge than ``first``.
That row is listed in ``signoff/pending``. The trees' spread is the cause
of every near miss here, and the spread rows stay open with the attempts
of this section.
