=================
MONARC datasheet
=================

1 Design
========

MONARC is a 3x3 local-extremum tile for the keypoint-detection stage of a
vision accelerator, in IHP SG13G2 at 1.2 V. Each evaluation compares the
centre pixel voltage with its eight neighbours and raises ``flag_max`` when
the centre is the largest and ``flag_min`` when it is the smallest. Both
flags come from the same evaluation.

The comparison is a voltage-mode asynchronous race with no bias current.
While ``ctrl`` is low every branch precharges a cap_cmim node to VDD. When
``ctrl`` rises the node discharges through a cascode and an nMOS gated by
the pixel voltage, so a brighter pixel reaches the trip point of its
threshold stage sooner. A regenerative threshold stage and a buffer chain
turn the slow crossing into a sharp arrival edge, and once the branch has
fired its own gate takes the cascode's gate low, which ends the discharge. An OR tree finds the first neighbour
arrival and an AND tree the last. Two mutex arbiters compare each with the
centre's own arrival, which passes through a replica of one tree path. The
maximum arbiter flags the centre when it beats the first neighbour, and the
minimum arbiter when the last neighbour beats it. Energy is spent only on
charging nodes and switching gates.

.. code-block:: text

    pixel1..8 --> frontend x8 --arrival1..8--+
                                             +--> first_arrival --first---------+
    pixel0 ----> frontend (centre) -arrival0-+      (OR8 + replica) -centre_first-+--> mutex --> flag_max
                                             +--> last_arrival ---last----------+
                                                    (AND8 + replica) -centre_last-+--> mutex --> flag_min
    ctrl, test --> control --> precharge_n, evaluate (all nine front ends)
    force0..8 ----------------> test nMOS in each front end

The front end, both detectors and both mutexes form the drawn centre cell.
The tile adds the eight neighbour front ends and the control block. In the
accelerator the tile is placed once for each pixel, so each pixel line feeds
nine front ends: its own tile's and those of the eight tiles around it. A
test sequencer on sg13g2_stdcell drives the tile's test mode for the
production tester.

2 Ports
=======

The tile's ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``pixel0`` .. ``pixel8``
     - analog in
     - pixel voltages, 0.7 to 1.2 V; 0 is the centre, 1 to 8 run clockwise
       from north
   * - ``ctrl``
     - in
     - evaluation clock: low precharges, high evaluates
   * - ``test``
     - in
     - test mode: keeps the evaluate switches off
   * - ``force0`` .. ``force8``
     - in
     - discharge node k through its test nMOS while ``ctrl`` is high
   * - ``flag_max``, ``flag_min``
     - out
     - the centre is the maximum, the minimum

The test sequencer's ports are listed in the following table. It runs from
a 100 MHz test clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``, ``rst_n``
     - in
     - test clock, asynchronous active-low reset
   * - ``start``
     - in
     - a rising edge begins the 18 steps
   * - ``ctrl_in``
     - in
     - the array's evaluation clock, passed to ``ctrl`` while no test runs
   * - ``flag_max``, ``flag_min``
     - in
     - the tile's flags
   * - ``ctrl``, ``test``, ``tile_force[8:0]``
     - out
     - to the tile; bit 0 of ``tile_force`` is the centre
   * - ``done``, ``pass``
     - out
     - test finished, and every step matched

3 Operation
===========

3.1 Evaluation
--------------

An evaluation is one ``ctrl`` cycle. ``ctrl`` must stay low for at least
10 ns, which precharges every node to within 0.1 mV of VDD, and then high
for at least 30 ns. Both flags are valid at most 30 ns after ``ctrl`` rises
and stay valid until it falls. When ``ctrl`` falls, every arrival returns
low, both mutexes release and both flags clear. The supply is 1.08 to
1.32 V, the temperature -20 to 85 C and the pixel inputs 0.7 to 1.2 V at
every supply.

3.2 Pixel lines
---------------

Every pixel line carries exactly nine front ends. A line at the array
border must be made up with dummy front ends on the same ``ctrl``, because
a line with fewer front ends is lifted differently at release. Each front
end carries 0.49 pF of cap_cmim on its pixel input and about 18 fF of
wiring, so a line holds about 5.4 pF and settles behind a 20 kohm driver
with a time constant near 120 ns. The pixels must be stable one setup time
before ``ctrl`` rises. The pixel-line figures are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
     - Run
   * - Pixel setup time, 20 kohm driver, nine front ends per line
     - 1.1 us
     - 1.1 us
     - 1.1 us
     - ``setup`` bench of ``signoff run``, extracted
   * - Release lift of a 1.2 V line
     - 47.8 mV
     -
     -
     - ``lead`` bench, extracted
   * - DC input current of one front end, ``ctrl`` low, pixel at 0.7 V
     - 0.25 nA
     - 0.05 nA
     - 1.44 nA
     - ``make input``, extracted front end
   * - The same, pixel at 1.2 V
     - 4.5 nA
     - 0.83 nA
     - 23.9 nA
     - ``make input``, extracted front end
   * - Charge given back to the line after release by one front end, 1.2 V
     - 29.6 fC
     - 23.5 fC
     - 35.2 fC
     - ``make input``, extracted front end
   * - The same, 0.7 V
     - 15.3 fC
     - 12.1 fC
     - 19.0 fC
     - ``make input``, extracted front end
   * - Net charge of one evaluation, release to the next release, 1.2 V
     - 0.14 fC
     - -0.02 fC
     - 0.92 fC
     - ``make input``, extracted front end

The input current is gate current of the pixel devices. At the fast corner
(85 C) nine front ends at 1.2 V draw 215 nA, which holds a line 4.3 mV
below its source through 20 kohm. Lines at nearly the same level share the
drop. The current grows about 17-fold from 0.7 to 1.2 V, so between lines
3 mV apart at 1.2 V the drop differs by about 0.07 mV (an estimate from
those two points). The charge that the front ends give back at release is taken up by
the line's own capacitance, which is why the lift stays within 50 mV, and
it flows back by the next release.

The rows of section 4 were run with a 20 kohm driver, which is the highest
driver impedance shown to hold them with nine front ends per line. The
setup time grows in proportion to the driver impedance, and the DC drop
and the lift difference between neighbouring lines grow with it as well,
so a higher impedance needs both a longer setup time and its own run of the
``setup``, ``lead`` and ``function`` benches.

3.3 Equal pixels
----------------

When all nine pixels are equal, neither flag rises, at every corner and at
0.7, 0.95 and 1.2 V (``tie`` bench of ``signoff run``, extracted), so a
flat neighbourhood is flagged neither a maximum nor a minimum. Both mutexes
resolve within the 30 ns to a logic level. Each replica lies inside its
tree's spread, behind the OR tree and ahead of the AND tree with all eight
inputs together, so a tie goes to the neighbours. With mismatch the branches' offsets decide a flat neighbourhood,
so it can then raise either flag.

3.4 Test mode
-------------

``test`` high keeps the evaluate switches off, so the nodes discharge only
through the test nMOS that ``force0..8`` turn on. The sequencer
(``rtl/test_sequencer.sv``) runs 18 steps, each a precharge cycle followed
by up to three force phases one clock apart, samples both flags two cycles
after the last phase and raises ``pass`` after the 18th step if every step
matched. The step table is given below.

.. list-table::
   :header-rows: 1

   * - Step
     - Phase A
     - Phase B
     - Phase C
     - ``flag_max``, ``flag_min``
   * - max 0
     - centre
     - all neighbours
     -
     - 1, 0
   * - max j (1 to 8)
     - neighbour j
     - centre
     - remaining neighbours
     - 0, 0
   * - min 0
     - all neighbours
     - centre
     -
     - 0, 1
   * - min j (1 to 8)
     - neighbours except j
     - centre
     - neighbour j
     - 0, 0

A stuck-low arrival of neighbour j in the OR tree fails step max j, and a
stuck-high one fails max 0. In the AND tree a stuck-high arrival fails
min j and a stuck-low one fails min 0. Test mode does not exercise the pixel
nMOS, the cascode or the gate that drives it, and it does not measure the
decision offset, so a front end whose discharge path is broken or slow
passes it.

In normal operation the sequencer passes ``ctrl_in`` through to ``ctrl``
and holds ``test`` and ``tile_force`` low.

4 Performance
=============

The figures come from the ``signoff run`` of each configuration in
``make test`` on a clean clone of commit fa60443, with the kit's models.
The view called *extracted* simulates every front end and the whole centre
cell from their drawn layouts (capacitance only), with the control block
and the wiring between cells as schematics with estimated loads. The view
called *schematic* has every cell from its schematic with estimated wire
loads (``signoff/schematic.toml``): 2 fF on every internal net of the drawn
cells and of the control block, 5 fF on each arrival and mutex grant, 2 fF
on each detector output and 10 fF on ``precharge_n`` and ``evaluate``,
without the neighbours' arrival make-up wires. The corners are typical (tt, 1.2 V,
27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V,
85 C, best-case passives); rows marked with crossings are also run at
1.08 and 1.32 V and at -20 and 85 C at each process. A row that is not met
is listed in ``signoff/pending`` with its best figure and the attempts made.

The rows of the specification are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - View
     - Run
     - Status
   * - Wrong or unresolved flags over 12 patterns (``function_typ``, ``function_corners``)
     - 0
     - 0
     - extracted
     - ``function``, tt, slow, fast
     - met
   * - Wrong flags, centre at 1.194, 1.197, 1.200 V against the other two (``resolution_high``)
     - 0
     - 0 of 32
     - extracted; schematic with wire loads
     - ``resolution``, tt
     - met
   * - Wrong flags, centre at 0.700, 0.702, 0.705 V against the other two (``resolution_low``)
     - 0
     - 0 of 32
     - extracted; schematic with wire loads
     - ``resolution``, tt
     - met
   * - Wrong flags, 10 mV step at 1.2 V (``step_high``)
     - 0
     - 0
     - extracted
     - ``step``, 3 corners with crossings
     - met
   * - Wrong flags, 5 mV step at 0.7 V (``step_low``)
     - 0
     - 0
     - extracted
     - ``step``, 3 corners with crossings
     - met
   * - Decision offset sigma, maximum, 1.2 V (``offset_max``)
     - at most 5 mV
     - 5.15 mV tt, 5.57 mV slow (40 of 40 samples at each)
     - extracted
     - ``offset``, tt, slow
     - open
   * - Decision offset sigma, minimum, 1.2 V (``offset_min``)
     - at most 5 mV
     - 5.71 mV tt, 6.28 mV slow (40 of 40 samples at each)
     - extracted
     - ``offset``, tt, slow
     - open
   * - Both flags valid after ``ctrl`` rises, neighbours at 0.705 V (``valid_time``)
     - at most 30 ns
     - 28.1 ns (ss, 1.08 V, 85 C)
     - extracted
     - ``speed``, 3 corners with crossings
     - met
   * - Energy per evaluation, precharge included (``energy``)
     - at most 3 pJ
     - 3.98 pJ (all pixels at 1.2 V, third evaluation)
     - extracted
     - ``energy``, tt
     - open
   * - The same on the schematic
     - at most 3 pJ
     - 2.973 pJ (all pixels at 1.2 V, third evaluation)
     - schematic with wire loads
     - ``energy`` of ``signoff/schematic.toml``, tt
     - met
   * - Test-mode steps passed (``test_steps``)
     - 18
     - 18
     - extracted, sequencer co-simulated
     - ``testmode``, tt, slow, fast
     - met
   * - Pass pin after start (``test_time``)
     - at most 2000 ns
     - 1258.1 ns
     - extracted, sequencer co-simulated
     - ``testmode``, tt, slow, fast
     - met
   * - True maxima of the test image flagged (``model_max_hits``)
     - at least 97 %
     - 100 % (185 of 185)
     - model fitted on the extracted tile
     - ``model``, tt
     - met
   * - True minima flagged (``model_min_hits``)
     - at least 95 %
     - 100 % (173 of 173)
     - model fitted on the extracted tile
     - ``model``, tt
     - met
   * - False flags beyond a 10 mV margin (``model_false_flags``)
     - 0
     - 0
     - model fitted on the extracted tile
     - ``model``, tt
     - met
   * - Maxima flagged with mismatch at slow (``model_mismatch_max_hits``, stretch)
     - at least 90 %
     - 56.3 %, mean of 40 samples
     - model with the extracted tile's offsets
     - ``model_mismatch``, slow, 40 samples
     - printed only
   * - Model crossing time against the transistors (``model_agreement``)
     - within 10 %
     - 0.79 % tt, 0.34 % slow, 0.62 % fast
     - model against extracted front end
     - ``agreement``, tt, slow, fast
     - met
   * - Sequencer bench failures (``logic_bench``)
     - 0
     - 0
     - RTL around the model
     - ``logic``
     - met
   * - Outputs unknown after reset (``logic_reset``)
     - 0
     - 0
     - RTL
     - ``logic``
     - met
   * - Routing and antenna violations (``flow_violations``)
     - 0
     - 0
     - routed sequencer
     - ``flow``
     - met
   * - Worst slack at slow, 5 % derate (``flow_slack_slow``)
     - at least 0
     - +0.359 ns
     - routed sequencer
     - ``flow``
     - met
   * - Worst slack at fast, 5 % derate (``flow_slack_fast``)
     - at least 0
     - +0.120 ns
     - routed sequencer
     - ``flow``
     - met

The ``resolution`` and ``step`` decks hold, beside the patterns that the
specification names, the centre between one or two neighbours beyond it
and the rest of the neighbourhood behind it, on the slowest and the
fastest inputs of each tree, and the centre one step beyond seven
neighbours and two beyond the eighth. They run at a 20 ps step cap and
read the flags 30 ns after ``ctrl`` rises. Each deck logs, for every pattern, the
difference between the two request crossings at each arbiter. The least
of those margins on the right side are given in the following table, in
ps at the arbiter (same runs).

.. list-table::
   :header-rows: 1

   * - Patterns
     - ``flag_max``
     - ``flag_min``
     - View
   * - 3 mV at 1.2 V, typical
     - 1.2 ps (centre at 1.200 V, seven neighbours at 1.197 V, one at
       1.194 V on input 1)
     - 0.19 ps (centre at 1.194 V, seven neighbours at 1.197 V, one at
       1.200 V on input 7)
     - extracted
   * - 3 mV at 1.2 V, typical
     - 0.93 ps (centre at 1.197 V, one neighbour at 1.200 V on input 2 or
       7, the rest at 1.194 V)
     - 0.80 ps (centre at 1.197 V, one neighbour at 1.194 V on input 2,
       the rest at 1.200 V)
     - schematic with wire loads
   * - 10 mV at 1.2 V, every corner and crossing
     - 0.79 ps (ff, 1.08 V, -20 C: centre at 1.190 V, one neighbour at
       1.200 V on input 7, the rest at 1.180 V)
     - 14.3 ps (ff, 1.08 V, -20 C: centre 10 mV below all eight)
     - extracted
   * - 3 mV and 5 mV at 0.7 V
     - 146 ps or more
     - 99 ps or more
     - both

The project's own rows are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - View
     - Run
     - Status
   * - Arrival lead per mV at 1.2 V (``lead_high``)
     - at least 5 ps/mV
     - 5.744 ps/mV at tt; 6.87 slow and 4.35 fast, printed only
     - extracted
     - ``lead``
     - met
   * - Release lift of a 1.2 V line (``release_lift``)
     - at most 50 mV
     - 47.8 mV
     - extracted
     - ``lead``
     - met
   * - Movement difference of two lines 3 mV apart (``line_difference``)
     - at most 0.3 mV
     - 0.063 mV
     - extracted
     - ``lead``
     - met
   * - OR and AND tree spread
     - at most 5 ps
     - 25.7 and 15.1 ps
     - extracted
     - ``skew``
     - open
   * - OR and AND replica bias
     - at most 10 ps
     - 4.1 and 8.6 ps
     - extracted
     - ``skew``
     - met
   * - OR replica bias less spread
     - 2 ps at tt, 0 elsewhere
     - -21.6 ps tt, -27.8 ps slow, -14.7 ps fast
     - extracted
     - ``skew``
     - open
   * - AND replica bias less spread
     - 2 ps at tt, 0 elsewhere
     - -6.5 ps tt, -0.5 ps slow, -8.8 ps fast
     - extracted
     - ``skew``
     - open
   * - Arbiter input edge mismatch, OR and AND
     - at most 2 ps
     - 2.53 and 0.77 ps
     - extracted
     - ``skew``
     - open (OR)
   * - Wrong flags, centre stepping 0.5 V one setup time before release (``pixel_setup``)
     - 0
     - 0
     - extracted
     - ``setup``
     - met
   * - Line error at release after 1.1 us (``pixel_settling``)
     - at most 0.1 mV
     - 0.05 mV at slow
     - extracted
     - ``setup``
     - met
   * - Discharge at 0.7 V, evaluate to arrival, slow process (``discharge_budget``)
     - at most 23 ns
     - 26.30 ns (ss, 1.08 V, 85 C)
     - extracted
     - ``discharge``
     - open
   * - Wrong flags, 5 mV at 0.7 V with a border line made up to nine front ends (``border_line``)
     - 0
     - 0
     - extracted
     - ``border``
     - met
   * - Unresolved flags, all nine pixels equal (``tie_resolved``)
     - 0
     - 0
     - extracted
     - ``tie``
     - met

The front end stops its discharge through the cascode's gate, with no
switch in series with the pixel device. With the series switch of the
first drawn design the offset sigmas were 8.81 and 8.02 mV at typical and
9.97 and 9.56 mV at slow, the lead 4.905 ps per mV and the extracted
energy 3.63 pJ (clean clone of commit 18e1c61). The decision offset is set
by the branch's mismatch, whose largest terms are now the pixel segments
and the cascode (design notes 12.4), and the branch is still above its
3.7 mV budget, so the resize of the revised front end stays open. Its gate
on the cascode adds to the extracted energy, and the energy and the lead
are traded through the node charge (design notes 7.12 and 12.2).

5 Noise
=======

ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the noise of a race is an estimate. ``benches/noise.sp`` holds
one front end's node at 0.9 V in the middle of its discharge and runs
``.noise`` on the discharge current, referred to the pixel input and
integrated from 1 kHz to 1/(2T), the noise bandwidth of a current
integrated over the discharge time T. Slower drift is common to
neighbouring evaluations and acts as an offset. The estimates are given in
the following table (``make input``, extracted front end).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
   * - Discharge current at 1.2 V, node at 0.9 V
     - 10.5 uA
     - 10.6 uA
     - 9.4 uA
   * - Pixel-referred noise at 1.2 V, 1 kHz to 67 MHz
     - 0.25 mV rms
     - 0.26 mV rms
     - 0.29 mV rms
   * - Discharge current at 0.7 V
     - 2.64 uA
     - 2.29 uA
     - 2.79 uA
   * - Pixel-referred noise at 0.7 V, 1 kHz to 26 MHz
     - 0.17 mV rms
     - 0.15 mV rms
     - 0.20 mV rms

The charge sampled on the node at the end of precharge, sqrt(kT C), moves
the crossing by sqrt(kT C)/I, which the lead per mV refers to the pixel.
The node capacitance C is the discharge current over the node's slope,
both at 0.9 V, in a transient of the extracted front end on its loaded
line at 1.2 V. At fast the branch stops at 0.92 V, so there the slope is
read at 1.0 V. The estimate at 1.2 V is given in the following table, with
the currents above and the leads of the ``lead`` bench (clean-clone run of
commit fa60443, extracted).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
   * - Node capacitance
     - 114 fF
     - 99 fF
     - 144 fF
   * - Crossing shift, sqrt(kT C)/I
     - 2.1 ps rms
     - 1.8 ps rms
     - 2.8 ps rms
   * - Lead at 1.2 V
     - 5.74 ps/mV
     - 6.87 ps/mV
     - 4.35 ps/mV
   * - kT/C noise at the pixel
     - 0.36 mV rms
     - 0.25 mV rms
     - 0.65 mV rms
   * - Total with the discharge noise
     - 0.44 mV rms
     - 0.36 mV rms
     - 0.71 mV rms

6 Real-number model
===================

6.1 Equations
-------------

``model/monarc_model.sv`` is a real-number SystemVerilog model of the tile,
for scoring whole images and for the sequencer's testbench. Each branch's
crossing time, from ``ctrl`` rising to its arrival at VDD/2, follows the
discharge of the node capacitance C by the pixel device's current,

.. math::

   t(V) = t_0 + \frac{C\,(V_{DD} - V_{trip})}{I(V)}, \qquad
   I(V) = I_s \ln^2\!\left(1 + e^{(V - V_t)/(2 n U_T)}\right),

with ``k_ns`` = C (VDD - Vtrip) / I_s and ``slope_v`` = 2 n U_T as fitted
parameters. The tree outputs are

.. math::

   t_{first} = \min_k (a_k + d^{OR}_k) + c^{OR}_N, \qquad
   t_{last} = \max_k (a_k + d^{AND}_k) + c^{AND}_N,

where a_k is neighbour k's arrival, d_k the delay of its tree path alone,
and c_N the change of that delay when N inputs switch together (within a
fitted window of the earliest or latest). The centre's requests are its
arrival plus the replica delays. Each mutex grants the centre when its
request leads by more than the arbiter's fitted offset, and each flag
follows the grant with the sense that the centre cell's own wiring gives.
With ``test`` high the pixel discharge is off, and arrival k follows
``force`` k after a characterised delay. ``ctrl`` low resets every arrival,
both mutexes and both flags.

6.2 Characterisation
--------------------

The ``model`` bench (``model/characterise.py``) fits every parameter at the
run's corner from simulations of the drawn blocks through the sign-off's
own header and netlists, and no result passes from one bench to another.
The blocks and their runs are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Run
   * - t_0, k, V_t, 2 n U_T
     - one front end on a 20 kohm line with eight more front ends, at 0.7,
       0.8, 0.9, 1.0, 1.1 and 1.2 V, least squares on the relative error
   * - force-to-arrival delay
     - the same front end in test mode
   * - tree delays by position, by 1, 2, 4 and 8 inputs together, replicas
     - both detectors with real arrival edges, one event sequence each
   * - arbiter offsets
     - the mutex alone, bisection of the request difference to 0.5 ps
   * - flag senses and flag delay
     - the centre cell, with the centre leading and lagging at both mutexes

The front-end fits hold every fitted point within 2 % (0.58 % at typical),
and the whole characterisation takes 18 transients and about 64
CPU-seconds at typical. The fitted parameters at typical, extracted, are
given in the following table (``signoff sim signoff/monarc.toml model
--corner tt``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - t_0, k, V_t, 2 n U_T
     - 3.786 ns, 16.40 ns, 0.538 V, 0.25 V
   * - t(0.7 V), t(1.2 V)
     - 18.07 ns, 6.04 ns
   * - OR path delays by position, replica
     - 221 to 226 ps, 210 ps
   * - OR change with 2 and 8 inputs together
     - -10.7 and -16.8 ps
   * - AND path delays by position, replica
     - 166 to 173 ps, 179 ps
   * - AND change with 2 and 8 inputs together
     - +7.3 and +21.6 ps
   * - Arbiter offsets, maximum and minimum
     - +0.24 and -0.24 ps
   * - Flag senses, flag delay
     - both +1, 257 ps
   * - Force to arrival
     - 1.50 ns

The front-end fit is a shape fit over 0.7 to 1.2 V rather than a
reading of the subthreshold slope. Over this range the pixel device runs in
moderate to strong inversion below a cascode and a series stack, and the
fitted 2 n U_T sits at the search's upper bound of 0.25 V at every corner,
where the curve is nearly square-law. Every fitted point lies within 2 %,
and the ``agreement`` row checks the curve at points between them.

6.3 Model rows
--------------

The model rows are given in the following table. A hit is a true maximum
(minimum) of the 126x126 interior that is flagged, and a false flag is a
flag on a pixel whose nearest competitor beats it by more than 10 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Run
   * - True maxima flagged (``model_max_hits``)
     - at least 97 %
     - 100 % (185 of 185), extracted tile; 100 % on the schematic
     - ``model``, tt
   * - True minima flagged (``model_min_hits``)
     - at least 95 %
     - 100 % (173 of 173), extracted tile; 100 % on the schematic
     - ``model``, tt
   * - False flags beyond 10 mV (``model_false_flags``)
     - 0
     - 0; 63 flags on centres beaten by at most 10 mV (103 on the
       schematic)
     - ``model``, tt
   * - Largest crossing-time error against the transistors, 0.75 to 1.15 V
       (``model_agreement``)
     - within 10 %
     - 0.79 % tt, 0.34 % slow, 0.62 % fast
     - ``agreement``
   * - Maxima flagged with the extracted tile's mismatch at slow (stretch)
     - at least 90 %
     - 56.3 %, mean of 40 samples (stretch, printed only)
     - ``model_mismatch``, 40 samples
   * - Flags of the 20 tightest maxima and 20 tightest minima (margins 0.013
       to 0.56 mV) on the transistor tile that differ from the model's
     -
     - 0 of 80 (and 0 that differ from the exact comparison), with the
       series stop switch, with the stop through the cascode's gate, and
       again with the detectors of commit fa60443 (654 CPU-seconds)
     - ``make replay``, extracted, tt

A planted fault that takes ``flag_max`` from the maximum arbiter's other
grant in ``cells/centre.spice`` turns the fitted ``max_sense`` to -1 on the
schematic, and the model then flags 0 of 185 maxima and gives 14,747 false
flags, which fails ``model_false_flags`` (faults check of
``signoff/schematic.toml``). The drawn centre cell keeps its extracted
wiring whatever its schematic says, so the fault is planted on the
schematic view.

Each replica sits inside its tree's spread (section 4), so a near tie
goes to the centre against a lone competitor and to the neighbours against
several competitors that arrive together. Every pattern of the
``resolution`` and ``step`` decks is decided, the centre 3 mV ahead of
seven close neighbours included, but the least margin at the minimum
arbiter (0.19 ps, extracted) lies within the arbiter's own offset. Of the
15,876 interior pixels, the flag equals the exact comparison at 99.67 %
(``flag_max``) and 99.93 % (``flag_min``) at typical. With mismatch
56.3 % of true maxima are flagged in the stretch row. The mismatch row
takes each sample's branch offsets from one race of its own tile with every
pixel at 1.2 V, refers them to the pixel through that sample's fitted lead
at 1.2 V, and applies them at every level, so the offsets are taken at one
pixel level only. The tree path offsets of the same race are added to the
first and last outputs.

Any image can be scored with the parameters fitted at typical:
``make score IMAGE=path`` takes a text file of volts (``ROWS COLS`` on the
first line, then the rows) or an 8-bit greyscale PNG, which is mapped onto
0.7 to 1.2 V, of at least 3x3 pixels, and prints the hit rates and false
flags. A file that is missing, not an image, or outside the range fails
with a message.


7 Test sequencer
================

7.1 Verification
----------------

``benches/logic_bench.sv`` runs ``rtl/test_sequencer.sv`` in Icarus around
the real-number model with its built-in typical parameters, and checks
every one of the 18 steps independently of the sequencer's own ``pass``:
the force masks of phases A, B and C one clock apart, ``ctrl`` high before
the first force, the precharge between steps, and both flags at each
step's sample point against the step table. It also checks ``done`` and
``pass`` after the 18th step, the whole test within 2 us, and the
pass-through of ``ctrl_in`` to ``ctrl`` with ``test`` and ``tile_force``
low before and after the test. A second run holds one flag wrong at step
min 4 and checks that ``pass`` stays low. A step check that never happened
counts as a failure. ``benches/logic_reset.sv`` holds ``rst_n`` low, once
with every input known and once with every input unknown, and counts
outputs that are unknown after reset; ``ctrl`` follows ``ctrl_in`` through
its output multiplexer in normal mode, so it is counted only once the
inputs are known. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Run
   * - Failed or missing step checks (``logic_bench``)
     - 0
     - 0; ``done`` at 1255 ns after ``start``
     - ``logic`` bench
   * - Outputs unknown after reset (``logic_reset``)
     - 0
     - 0
     - ``logic`` bench
   * - Planted fault: phases B and C of the min j steps swapped
     - must fail ``logic_bench``
     - 17 failures
     - faults check of ``signoff run``

7.2 Implementation
------------------

``flow/run.sh`` takes the sequencer through the kit's stock
OpenROAD-flow-scripts flow on sg13g2_stdcell, with the slow and fast
corners in the flow (CORNERS = slow fast), and then times each corner in
its own OpenSTA session with a 5 % derate (0.95 early, 1.05 late). The
clock is 100 MHz. The flags are constrained as inputs with two clock
cycles, because they change only within a few nanoseconds of a force edge
(1.46 ns from force to arrival at typical, section 6.2) and are sampled two
cycles after the last force phase. ``ctrl_in`` reaches ``ctrl`` through one
multiplexer within 4 ns including 2 ns of output budget. ``rst_n`` is
asynchronous and has no synchroniser, so it must be released while
``start`` is low, when every register's next value equals its reset value.
``start`` must come from the ``clk`` domain. The flow's own ``make lvs``
fails as installed, so the flow stops at its final report and the
sequencer has no LVS. Both corners read the flow's one nominal parasitic
extraction. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Routing and antenna violations (``flow_violations``)
     - 0
     - 0
   * - Worst slack at slow, setup or hold, 5 % derate (``flow_slack_slow``)
     - at least 0
     - +0.359 ns (hold); setup +1.579 ns
   * - Worst slack at fast (``flow_slack_fast``)
     - at least 0
     - +0.120 ns (hold); setup +1.826 ns
   * - Cells after synthesis, flip-flops
     -
     - 244, 26 (3,378 um2)
   * - Cells after the flow, area, die
     -
     - 281 (3,627 um2, 39 % utilisation), 133.25 um square

The flow runs in about 230 CPU-seconds on two threads
(``signoff sim signoff/monarc.toml flow``).

8 Comparison with the published circuit
========================================

The tile follows the voltage-mode asynchronous WTA-LTA circuit of
Fernández-Berni, Carmona-Galán and Rodríguez-Vázquez, "An Ultra-Low-Power
Voltage-Mode Asynchronous WTA-LTA Circuit". That design is in a 0.13 um
CMOS process at 1.5 V with pixels over 0.75 to 1.5 V, so none of its
figures carries over directly. Its cell has one discharge branch per pixel,
whose arrival its neighbours read, and latches the flags with flip-flops at
the detectors' edges, while MONARC has nine branches per tile and arbiters
that compare the centre with the trees. The two are compared side by side
in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Published circuit
     - MONARC
   * - Resolution, typical
     - 2 mV at the top of the range, 0.3 mV at the bottom (section II)
     - 3 mV steps at 1.2 V and 2 mV steps at 0.7 V decided in 24 of 24
       cases each (extracted and schematic)
   * - Mismatch
     - 9 mV smallest difference resolved (section II)
     - decision offset sigma 5.15 mV (maximum) and 5.71 mV (minimum) at
       typical, 5.57 and 6.28 mV at slow (extracted, 40 samples each)
   * - Time per operation
     - about 215 ns (section II)
     - both flags valid within 28.1 ns at the worst point (extracted)
   * - Energy
     - 20 pW per cell at 30 fps (abstract), 0.67 pJ per operation, a
       pessimistic estimate from simulation and cell data
     - 3.98 pJ per evaluation of the whole tile at typical, all pixels at
       1.2 V (extracted), 2.97 pJ on the schematic with its wire loads
   * - Hit rates, typical
     - 99.31 % (maxima) and 97.17 % (minima) of all 16,384 pixels of a
       128x128 natural image agree with the exact extraction, with 1146 of
       1243 maxima and 774 of 1238 minima detected (section III)
     - 185 of 185 maxima and 173 of 173 minima of the 126x126 interior of the test image flagged (100 %), no false flag beyond 10 mV; 99.67 % and 99.93 % of pixels agree (model fitted on the extracted tile)
   * - Hit rates at the slow corner
     - 96.26 % of pixels agree for maxima, 903 of 1243 maxima detected
       (section III)
     - not run: the model rows are held at typical, and the model's
       agreement with the transistors at slow is in section 6.3
   * - Hit rates with mismatch
     - 90.81 % of pixels agree, 537 of 1243 maxima detected, 16 Monte Carlo
       runs at typical (section III)
     - 56.3 % of true maxima flagged, mean of 40 samples of the extracted tile's mismatch at slow (model); the decision offset sigma is 5.1 to 6.3 mV

The published hit percentages count every pixel whose output equals the
exact extraction, so most of a percentage is made of correctly quiet
pixels. MONARC's rows count the extrema that are flagged, which is the
stricter figure, and its agreement by pixel is given beside it. The test
images differ as well: a natural image against smoothed noise with about a
quarter of its extrema within 1 mV of their nearest competitor.


9 Plots
=======

The plots are drawn by ``doc/plots.py`` (``make plots``) from recorded
runs. The branch crossing time against the pixel voltage at the three
corners is shown below, with the model's fitted curve, the fitted points
and the points between them that the ``agreement`` row checks (model and
extracted front end, ``signoff sim signoff/monarc.toml agreement --corner
tt,slow,fast``).

.. image:: discharge_time.png

The decision offsets of the 40 mismatch samples at typical and at slow are
shown below as flip points less 1.2 V (extracted, ``offset`` bench of the ``signoff run`` of commit fa60443 on a clean clone). The
samples whose flip lies beyond 25 mV give no figure and are not drawn.

.. image:: offset_histogram.png

The model's flags on the test image at typical are shown below over the
image: every true maximum and minimum is flagged, and the dots mark flags
on centres beaten by at most 10 mV, which the specification allows (model
fitted on the extracted tile, ``signoff sim signoff/monarc.toml model
--corner tt``).

.. image:: hit_map.png

The drawn centre cell, with its front end, both detectors and both
mutexes, is shown below.

.. image:: layout_centre.png

