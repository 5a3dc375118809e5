# MONARC

MONARC is a 3x3 local-extremum tile for the keypoint-detection stage of a
vision accelerator, in IHP SG13G2 at 1.2 V. Each evaluation raises
`flag_max` when the centre pixel voltage is the largest of its neighbourhood
and `flag_min` when it is the smallest. The comparison is a voltage-mode
asynchronous race with no bias current. Every branch precharges a cap_cmim
node, then discharges it through a cascode and an nMOS gated by its pixel,
so a brighter pixel reaches its threshold first. Arrival detectors and two
mutex arbiters turn the arrival order into the flags. A test sequencer
drives the tile's test mode for the production tester.

## 1 Block diagram

```
 pixel1..8 --> frontend x8 --arrival1..8--+
                                          +--> first_arrival --first---------+
 pixel0 ----> frontend (centre) -arrival0-+      (OR8 + replica) -centre_first-+--> mutex --> flag_max
                                          +--> last_arrival ---last----------+
                                                 (AND8 + replica) -centre_last-+--> mutex --> flag_min
 ctrl, test --> control --> precharge_n, evaluate (all nine front ends)
 force0..8 ----------------> test nMOS in each front end
```

The front end, both detectors and both mutexes form the centre cell
(`cells/centre.spice`). The tile (`cells/tile.spice`) adds the eight
neighbour front ends and the control block. The test sequencer is
`rtl/test_sequencer.sv`.

## 2 Operation

An evaluation is one `ctrl` cycle. While `ctrl` is low every node is
precharged; it must stay low for at least 10 ns. When `ctrl` rises each node
discharges through its pixel device, and both flags are valid at most 30 ns
later and stay valid until `ctrl` falls. `test` high keeps the evaluate
switches off, so that only `force0..8` discharge the nodes. The supply is
1.08 to 1.32 V, the temperature -20 to 85 C and the pixel inputs 0.7 to
1.2 V.

Two rules apply to the array around the tile. They are checked by benches of
the project's own configuration.

| Rule | Value | Bench |
|---|---|---|
| Pixel setup time before `ctrl` rises, 20 kohm driver, nine front ends per line | 1.1 us | `setup` |
| Front ends on every pixel line, border lines made up with dummy front ends on the same `ctrl` | 9 | `border` |

Each front end carries 0.49 pF of cap_cmim on its pixel input, so a pixel
line with nine front ends holds about 5.4 pF and a 20 kohm driver settles
with a time constant near 120 ns. The capacitance holds the lift of a line at
release, when the pixel devices give back part of their channel charge, to
about 48 mV at 1.2 V. A line at the array border with fewer front ends is
lifted differently at release, so it must be made up with dummy front ends.

When all nine pixels are equal, neither flag rises, at every corner and at
0.7, 0.95 and 1.2 V (`tie` bench, extracted centre cell and front ends), so
a flat neighbourhood is flagged neither a maximum nor a minimum. Each
replica lies inside its tree's spread: the OR replica trails the OR tree
with all eight inputs together, and the AND replica leads the AND tree
likewise, so a tie goes to the neighbours.

## 3 Results

The figures below come from the `signoff run` of each configuration in
`make test` on a clean clone of commit fa60443, with the kit's models. In
`signoff/monarc.toml` every front end and the whole centre cell (front end,
detectors and mutexes) are their extracted layouts, capacitance only, and
the control block and the tile's wiring between cells are schematics with
estimated loads. This view is called *extracted* below. The specification
names the resolution rows on both views and the energy row on the
schematic. `signoff/schematic.toml` runs them on the schematic, where the
drawn cells take their estimated wire loads again from `build/wired`
(design notes 7.19). That view adds 2 fF to every internal net of the
drawn cells, 5 fF to each arrival and mutex grant, 2 fF to each detector
output and 10 fF to `precharge_n` and `evaluate`, the control block
carries 2 fF on each internal net, and the neighbours' arrival make-up
wires are left out. `signoff/monarc.toml` also judges the energy row on
the extracted view, which is stricter. A row that is not met is listed
in `signoff/pending` with its figure. The sigmas of the offset rows in the
table are the standard deviations of the flips that the bench logs of the
same run give.

The front end stops its discharge through the cascode's gate: a
transmission gate passes `evaluate` to that gate until the branch fires,
and a pull-down of the branch's own then takes it low, so no
minimum-length switch lies in series with the pixel device. The design
with the series stop switch gave offset sigmas of 8.81 and 8.02 mV at
typical and 9.97 and 9.56 mV at slow, a lead of 4.905 ps per mV and
3.63 pJ (clean-clone run of commit 18e1c61). `make mismatch-split` splits
the decision's mismatch by block and the branch's by device group on the
extracted tile (design notes 12.1 and 12.4).

The figures of the specification's rows are given in the following table.

| Row | Limit | Figure | View | Corners | Bench | Status |
|---|---|---|---|---|---|---|
| Wrong or unresolved flags over 12 patterns (`function_typ`, `function_corners`) | 0 | 0 | extracted | tt, slow, fast | `function` | met |
| Wrong flags, 3 mV steps at 1.2 V (`resolution_high`) | 0 | 0 of 32 | extracted | tt | `resolution` | met |
| The same on the schematic | 0 | 0 of 32 | schematic with wire loads | tt | `resolution` | met |
| Wrong flags, 3 mV steps at 0.7 V (`resolution_low`) | 0 | 0 of 32, also on the schematic | extracted, schematic with wire loads | tt | `resolution` | met |
| Wrong flags, 10 mV step at 1.2 V (`step_high`) | 0 | 0 | extracted | 3 corners x 1.08/1.32 V x -20/85 C | `step` | met |
| Wrong flags, 5 mV step at 0.7 V (`step_low`) | 0 | 0 | extracted | 3 corners x 1.08/1.32 V x -20/85 C | `step` | met |
| Decision offset sigma, maximum, 1.2 V (`offset_max`) | 5 mV | 5.15 mV tt (40 of 40 samples, mean +2.1 mV), 5.57 mV slow (40 of 40, mean +2.0 mV) | extracted | tt, slow | `offset` | open |
| Decision offset sigma, minimum, 1.2 V (`offset_min`) | 5 mV | 5.71 mV tt (40 of 40 samples, mean -7.8 mV), 6.28 mV slow (40 of 40, mean -9.9 mV) | extracted | tt, slow | `offset` | open |
| Both flags valid after `ctrl` rises, 0.705 V (`valid_time`) | 30 ns | 28.1 ns (ss, 1.08 V, 85 C) | extracted | 3 corners x 1.08/1.32 V x -20/85 C | `speed` | met |
| Energy per evaluation (`energy`) | 3 pJ | 3.98 pJ (all pixels at 1.2 V, third evaluation) | extracted | tt | `energy` | open |
| The same on the schematic | 3 pJ | 2.97 pJ (2.973 pJ, all pixels at 1.2 V, third evaluation) | schematic with wire loads | tt | `energy` | met |
| Test-mode steps passed (`test_steps`) | 18 | 18 | extracted | tt, slow, fast | `testmode` | met |
| Pass pin after start (`test_time`) | 2000 ns | 1258.1 ns | extracted | tt, slow, fast | `testmode` | met |
| True maxima of the test image flagged (`model_max_hits`) | 97 % | 100 % (185 of 185) | model fitted on the extracted tile | tt | `model` | met |
| True minima flagged (`model_min_hits`) | 95 % | 100 % (173 of 173) | model fitted on the extracted tile | tt | `model` | met |
| False flags beyond a 10 mV margin (`model_false_flags`) | 0 | 0 | model fitted on the extracted tile | tt | `model` | met |
| The three model rows on the schematic | as above | 100 %, 100 %, 0 | model fitted on the schematic with wire loads | tt | `model` | met |
| Maxima flagged with the extracted tile's mismatch (`model_mismatch_max_hits`, stretch) | 90 % | 56.3 % (mean of 40 samples) | model with each sample's offsets | slow, 40 samples | `model_mismatch` | printed only |
| Model crossing time against the transistors (`model_agreement`) | 10 % | 0.79 % tt, 0.34 % slow, 0.62 % fast | model, extracted front end | tt, slow, fast | `agreement` | met |
| Sequencer bench failures (`logic_bench`) | 0 | 0 | RTL around the model | | `logic` | met |
| Sequencer outputs unknown after reset (`logic_reset`) | 0 | 0 | RTL | | `logic` | met |
| Routing and antenna violations (`flow_violations`) | 0 | 0 | routed sequencer | | `flow` | met |
| Worst setup or hold slack, 5 % derate (`flow_slack_slow`, `flow_slack_fast`) | 0 ns | +0.359 ns slow, +0.120 ns fast | routed sequencer | slow, fast | `flow` | met |

The project's own rows are given in the following table.

| Row | Limit | Figure | View | Corners | Bench | Status |
|---|---|---|---|---|---|---|
| Arrival lead per mV at 1.2 V (`lead_high`) | 5 ps/mV | 5.744 ps/mV (tt); 6.87 slow, 4.35 fast (printed only) | extracted | tt | `lead` | met |
| Release lift of a 1.2 V line (`release_lift`) | 50 mV | 47.8 mV | extracted | tt | `lead` | met |
| Movement difference of two lines 3 mV apart (`line_difference`) | 0.3 mV | 0.063 mV | extracted | tt | `lead` | met |
| OR and AND tree spread | 5 ps | 25.7 and 15.1 ps | extracted | tt | `skew` | open |
| OR and AND replica bias | 10 ps | 4.1 and 8.6 ps | extracted | tt | `skew` | met |
| OR replica bias less spread | 2 ps tt, 0 elsewhere | -21.6 ps tt, -27.8 ps slow, -14.7 ps fast | extracted | tt, slow, fast | `skew` | open |
| AND replica bias less spread | 2 ps tt, 0 elsewhere | -6.5 ps tt, -0.5 ps slow, -8.8 ps fast | extracted | tt, slow, fast | `skew` | open |
| Arbiter input edge mismatch | 2 ps | 2.53 (OR) and 0.77 ps (AND) | extracted | tt | `skew` | open (OR) |
| Wrong flags with a 0.5 V centre step one setup time before release (`pixel_setup`) | 0 | 0 | extracted | tt, slow, fast | `setup` | met |
| Pixel line error at release after one setup time, 1.1 us (`pixel_settling`) | 0.1 mV | 0.05 mV slow | extracted | tt, slow, fast | `setup` | met |
| Discharge at 0.7 V, evaluate to arrival (`discharge_budget`) | 23 ns | 26.30 ns (ss, 1.08 V, 85 C), 25.62 to 26.30 ns at the four points | extracted | slow x 1.08/1.32 V x -20/85 C | `discharge` | open |
| Wrong flags, 5 mV at 0.7 V with a border line made up to nine front ends (`border_line`) | 0 | 0 | extracted | tt, slow, fast | `border` | met |
| Unresolved flags with all nine pixels equal (`tie_resolved`) | 0 | 0 | extracted | tt, slow, fast | `tie` | met |
| Latest flag settling with all nine pixels equal (`tie_time`) | 30 ns | 0 ns (no flag leaves its low level) | extracted | tt, slow, fast | `tie` | met |

The model rows come from `model/monarc_model.sv`, a real-number
SystemVerilog model whose parameters the `model` bench fits at each run
from simulations of the drawn blocks, and which then scores the committed
128x128 test image (`tests/cases/test_image.txt`, written by
`tests/cases/test_image.py`). `make replay` ran the 20 tightest maxima and
20 tightest minima of that image (margins 0.013 to 0.56 mV) on the
extracted tile at typical with the detectors of commit fa60443, and no
flag differed from the model's or from the exact comparison. The
sequencer's rows come from an Icarus testbench around the model
(`benches/logic_bench.sv`, `benches/logic_reset.sv`) and from the stock
OpenROAD flow on sg13g2_stdcell (`flow/run.sh`). The planted faults are
caught: the swapped grants by the schematic's model rows, the swapped
steps by the logic bench, the cut via by the mutex's LVS and the
source-side switch by the schematic's energy row. The datasheet,
`doc/datasheet.rst`, gives every figure with its view and run.

Each replica sits inside its tree's spread. The trees take longest for a
lone competitor whose neighbours arrive while they switch and least for
several competitors together, and the two differ by more than the lead of
a 3 mV step, so a replica beyond the whole spread would flag a centre that
one neighbour beats by 3 mV. The bias and margin rows of the `skew` bench
keep the plan's rule of a replica beyond the spread and stay open (design
notes 13). Seven neighbours 3 mV behind the centre reach the OR tree
together, at its fast end, so each flag has a window of only a few ps at
typical and 1.2 V, and each replica is placed in the middle of what both
views leave (design notes 14). Every pattern of the `resolution` and
`step` decks is decided, but with small margins at the arbiters. At 3 mV
and 1.2 V the least are 1.2 ps (`flag_max`) and 0.19 ps (`flag_min`,
the centre at 1.194 V against seven neighbours at 1.197 V and one at
1.200 V on input 7) extracted, and 0.93 and 0.80 ps on the schematic. At
10 mV the least is 0.79 ps (ff, 1.08 V, -20 C, a lone neighbour at
1.200 V on input 7). A 0.19 ps margin is within the arbiter's own offset,
so that decision has no margin left.
The energy and
the lead are traded through the node charge and the threshold device's
area, and three attempts on the design with the series switch (design
notes 7.12) showed that the 3 pJ row could not be met without losing the
3 mV decision. The revised front end's gate on the cascode adds to the
extracted energy, and its resize against the split of design notes 12.4
is still open. The front-end redesigns, their attempts, the layout and the
crossed-corner runs are recorded in `doc/design_notes.rst` sections 7 to 9
and 12. At the crossings of supply, temperature and passives against the
process (`make crossed`, extracted view, design notes section 9, run on
the design with the series switch) the flags, `valid_time` (at most
27.2 ns) and the test mode held; the skew margins and the discharge budget
were missed there as at the locked corners, and are listed in
`signoff/pending`.

## 4 Layout

The centre cell and its leaves are drawn by `layout/centre.py` from the
kit's PCells, each made by its own KLayout call, with the device sizes and
connections read from `cells/`. The front end is drawn once as its own cell
and placed in the centre cell, and every front end of the tile, the eight
neighbours and the line loads too, is simulated from its extracted netlist,
so all nine branches share one geometry. `signoff/monarc.toml` simulates the
centre cell from its extraction (capacitance only), with the front end,
both detectors and both mutexes inside it. Only the control block and the
tile's wiring between cells stay schematics with estimated loads. Each drawn
cell has a configuration of its own in `signoff/` with its rows on the cell
alone, as listed in the following table (extracted, capacitance only).

| Cell | Area | Wiring | Sign-off |
|---|---|---|---|
| `mutex` | 165 um2 | 21.4 fF | `signoff/mutex.toml`: DRC, LVS, grant delay and near tie, planted cut via caught by LVS |
| `first_arrival` | 987 um2 | 101 fF | `signoff/first_arrival.toml`: DRC, LVS, input to output delay |
| `last_arrival` | 834 um2 | 71.1 fF | `signoff/last_arrival.toml`: DRC, LVS, input to output delay |
| `frontend` | 830 um2 | 78.0 fF | `signoff/frontend.toml`: DRC, LVS, discharge time |
| `centre` | 6701 um2 | see below | `signoff/centre.toml`: DRC, LVS, flags and flag delay with neighbours 80 ps early or late |

The centre's arrival carries 28.8 fF inside the centre cell and each
neighbour input 16.2 to 18.7 fF, and `cells/tile.spice` makes every
neighbour's arrival wire up to the centre's. Magic writes the cap_cmim
instances without a multiplier, so `make layout` also writes a copy of the
front end's extraction with m=1 on each (`layout/multiplier.py`), which
lets the line loads' m=8 reach their capacitors. The design notes (section
8) give the arrangement of each cell.

![Centre cell layout](doc/layout_centre.png)

![Front end layout](doc/layout_frontend.png)

## 5 Set-up and use

The project needs the machine's EDA tools on PATH: ngspice, Icarus Verilog,
Yosys, OpenROAD, KLayout, Magic, Netgen, GNU make, Python 3 with NumPy,
Matplotlib and gdstk, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

Two commands do all the set-up on a fresh machine of this kind:

```
make demo     # the tile evaluates three patterns at typical and prints its flags
make test     # the unit tests, the layouts, then the sign-off of every configuration in signoff/
```

`.ci/run` checks the tools, installs the Python packages of
`requirements.txt`, calls `make test` and prints its `time`, the user and
system time of every simulation below it included. `make layout` draws the
centre cell and its leaves into `build/layout/` and writes the front end's
extracted netlist for the tile and its cut-down copy for the line loads of
one race, and `make layout-check` signs off each drawn cell on its own.
`make wired` writes the drawn leaves' schematics with their estimated wire
loads into `build/wired/`. `make score IMAGE=path` scores any image with
the model fitted at typical: a text file of volts (`ROWS COLS` on the first
line, then the rows) or an 8-bit greyscale PNG, mapped onto 0.7 to 1.2 V.
`make replay` is the recorded run of the tightest extrema on the
transistors, `make input` the pixel input current, charge and noise of one
front end at each corner, `make logic` and `make flow` the sequencer's
bench and flow on their own, and `make plots` the datasheet's plots. `make demo` runs on `signoff/schematic.toml`,
the tile with every cell from its schematic, and prints each evaluation's
pixels, both flags as 0 or 1 and the expected flags. `make sizing` rebuilds
the gm/ID and delay tables and `doc/sizing_tables.png`. `make discharge`,
`make arrival-load` and `make crossed` are the recorded sweeps of the
design notes and the design review. The generated decks
(`benches/demo.sp`, `benches/function.sp`, `benches/resolution.sp`,
`benches/resolution_schematic.sp`, `benches/step.sp`) are rebuilt by
`make decks` from `benches/make_decks.py`.

`make test` runs every configuration in `signoff/` at once: the main one
on every core and the short ones one after another beside it on two. On a
clean clone of commit fa60443, on this machine's eight cores, `time make
test` gave 2560 s of wall time, 19,671 s user and 108 s system. That is
19,779 CPU-seconds against the budget of 14,000 (10,000 for the
transistor rows and 4,000 for the model, agreement, model mismatch,
replay and flow benches and their faults), so the run would take about
2.7 hours on a two-core machine, past CI's two hours; no two-core run has
been made. A clean clone of commit 9307c1c, which changes only documents
and `signoff/pending` against fa60443, gave 2702 s, 20,226 s user and
108 s system (20,334 CPU-seconds) while `make replay` and `make plots`
shared the machine for its first ten minutes. The `resolution` and `step` decks run at a 20 ps step cap with
32 and 24 patterns, and the `energy` bench runs three evaluations. The
miss and each bench's share are in `signoff/pending` and design notes
section 10. `make demo` took 107 s of one core (106.6 s user, 0.6 s
system) before the revision. `make replay` is not part of `make test`.

## 6 Files

The circuits are in `cells/`, one block a file. The testbenches are plain
ngspice decks in `benches/`, around the array fixture
`benches/fixture.spice`, whose pixel lines take their loads from one of
`benches/loads_array.spice` (whole front ends, for consecutive
evaluations), `benches/loads_race.spice` (cut-down front ends, for one
race) and `benches/loads_none.spice` (test mode). The layout script is `layout/centre.py`, the
sizing scripts are in `sizing/`, the sequencer in `rtl/`, its flow script
and constraints in `flow/`, the real-number model, its characterisation
and the image scorer in `model/`, the unit tests in `tests/unit/`, the test
image and other test inputs in `tests/cases/`, the planted faults in
`tests/faults/`, and the documents in `doc/`: `datasheet.rst`,
`design_review.rst` for the review findings and the runs that cover them,
and `design_notes.rst` for the design failures met and their fixes.
