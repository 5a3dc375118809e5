# MONARC

MONARC is a 3x3 local-extremum tile for the keypoint-detection stage of a
vision accelerator, in IHP SG13G2 at 1.2 V. Each evaluation raises
`flag_max` when the centre pixel voltage is the largest of its neighbourhood
and `flag_min` when it is the smallest. The comparison is a voltage-mode
asynchronous race with no bias current. Every branch precharges a cap_cmim
node, then discharges it through an nMOS gated by its pixel, so a brighter
pixel reaches its threshold first. Arrival detectors and two mutex arbiters
turn the arrival order into the flags. A test sequencer drives the tile's
test mode for the production tester.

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
| Pixel setup time before `ctrl` rises, 20 kohm driver, nine front ends per line | 1 us | `setup` |
| Front ends on every pixel line, border lines made up with dummy front ends on the same `ctrl` | 9 | `border` |

Each front end carries 0.49 pF of cap_cmim on its pixel input, so a pixel
line with nine front ends holds about 5.4 pF and a 20 kohm driver settles
with a time constant near 110 ns. The capacitance holds the lift of a line at
release, when the pixel devices give back part of their channel charge, to
about 45 mV at 1.2 V. A line at the array border with fewer front ends is
lifted differently at release, so it must be made up with dummy front ends.

## 3 Results

The figures below are from the schematic (no layout is drawn yet), with the
kit's models, junctions computed by the kit and the estimated wire loads of
the cells. Each names the bench of `signoff/monarc.toml` that made it, in
the `signoff run` of `make test` on a clean clone of the commit that set the
front end's present sizes. A row that is not met is listed in
`signoff/pending` with its figure.

The figures of each row are given in the following table. Rows marked
*open* stand in `signoff/pending`.

| Row | Limit | First cut | Corners | Bench | Status |
|---|---|---|---|---|---|
| Wrong or unresolved flags over 12 patterns (`function_typ`, `function_corners`) | 0 | 0 | tt, slow, fast | `function` | met |
| Wrong flags, 3 mV steps at 1.2 V (`resolution_high`) | 0 | 4 of 12 | tt | `resolution` | open |
| Wrong flags, 3 mV steps at 0.7 V (`resolution_low`) | 0 | 0 of 12 | tt | `resolution` | met |
| Wrong flags, 10 mV step at 1.2 V (`step_high`) | 0 | 0 | 3 corners x 1.08/1.32 V x -20/85 C | `step` | met |
| Wrong flags, 5 mV step at 0.7 V (`step_low`) | 0 | 0 | 3 corners x 1.08/1.32 V x -20/85 C | `step` | met |
| Decision offset sigma, maximum, 1.2 V (`offset_max`) | 5 mV | no figure (8.0 mV tt, 10.8 mV slow from the flip estimates) | tt, slow, 40 samples each | `offset` | open |
| Decision offset sigma, minimum, 1.2 V (`offset_min`) | 5 mV | no figure (8.0 mV tt, 9.2 mV slow from the flip estimates) | tt, slow, 40 samples each | `offset` | open |
| Both flags valid after `ctrl` rises, 0.705 V (`valid_time`) | 30 ns | 17.2 ns (ss, 1.32 V, 85 C) | 3 corners x 1.08/1.32 V x -20/85 C | `speed` | met |
| Energy per evaluation (`energy`) | 3 pJ | 2.92 pJ (all pixels at 0.7 V) | tt | `energy` | met |
| Test-mode steps passed (`test_steps`) | 18 | 18 | tt, slow, fast | `testmode` | met |
| Pass pin after start (`test_time`) | 2000 ns | 1258 ns | tt, slow, fast | `testmode` | met |
| Model rows, agreement, logic bench and reset, flow | | not built | | | open |
| OR and AND tree spread (own rows) | 5 ps | 21.3 and 12.0 ps | tt | `skew` | open |
| OR and AND replica bias (own rows) | 10 ps | 23.5 and 22.7 ps | tt | `skew` | open |
| Replica bias less spread (own rows) | 2 ps tt, 0 elsewhere | 2.2 and 10.7 ps (tt), at least 2.0 ps elsewhere | tt, slow, fast | `skew` | met |
| Arbiter input edge mismatch (own rows) | 2 ps | 1.98 and 0.40 ps | tt | `skew` | met |
| Wrong flags with a 0.5 V centre step one setup time before release (own row) | 0 | 0 | tt, slow, fast | `setup` | met |
| Pixel line error at release after 400 ns (own row) | 0.1 mV | below the simulator's 1 uV tolerance | tt, slow, fast | `setup` | met |
| Wrong flags, 5 mV at 0.7 V with a border line made up to nine front ends (own row) | 0 | 0 | tt, slow, fast | `border` | met |

The decision offset bench fails every sample whose flip point lies outside
20 mV or whose 0.5 mV confirmation runs disagree, so its rows have no figure.
The sigmas in brackets come from the flip points that the bench estimated
from its first two transients, over the samples that stayed within 20 mV,
and understate the spread.

`make test` took 46 minutes (2741 s) on this machine's eight cores, and
104 minutes (6244 s) on two cores (`taskset -c 0,1`). The two-core run was
made on an earlier commit of the same benches whose offset transients were
10 ns longer. The `offset` bench, 80 samples of six transients, is about
half of the CPU time.

## 4 Set-up and use

The project needs the machine's EDA tools on PATH: ngspice, Icarus Verilog,
Yosys, GNU make, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine of this kind:

```
make demo     # the tile evaluates the function patterns at typical and prints its flags
make test     # the unit tests, then the whole sign-off, then signoff/pending
```

`.ci/run` checks the tools, installs the Python packages of
`requirements.txt` and calls `make test`. `make sizing` rebuilds the gm/ID
and delay tables and `doc/sizing_tables.png` (it needs matplotlib).
`make discharge` and `make arrival-load` are the recorded sweeps of the
design notes and the design review. The generated decks
(`benches/function.sp`, `benches/resolution.sp`, `benches/step.sp`) are
rebuilt by `make decks` from `benches/make_decks.py`.

## 5 Files

The circuits are in `cells/`, one block a file. The testbenches are plain
ngspice decks in `benches/`, around the array fixture `benches/fixture.spice`.
The sizing scripts are in `sizing/`, the sequencer in `rtl/`, the unit tests
in `tests/unit/`, and the datasheet notes in `doc/`: `design_review.rst` for
the review findings and the runs that cover them, and `design_notes.rst` for
the design failures met and their fixes.
