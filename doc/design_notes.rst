===================
MONARC design notes
===================

Each note is a design failure met while the first cut was built, with its
cause and fix. Figures marked *branch alone* come from scratch decks of one
``frontend`` with ideal precharge and evaluate drives, an ideal pixel source
and a two-gate load, at the corner named. Those decks are not kept in the
project. Every other figure names its bench.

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
