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
| Pixel setup time before `ctrl` rises, 20 kohm driver, nine front ends per line | 400 ns | `setup` |
| Front ends on every pixel line, border lines made up with dummy front ends on the same `ctrl` | 9 | `border` |

Each pixel line carries nine front ends (about 1.3 pF with its 10 fF of
wire), so a 20 kohm driver settles with a time constant near 25 ns. A line at
the array border with only six front ends is lifted differently at release,
which moved a 5 mV decision at 0.7 V by about 300 ps in the `border` bench.

## 3 Results

The figures below are from the schematic (no layout is drawn yet), with the
kit's models, junctions computed by the kit and the estimated wire loads of
the cells. Each names the bench of `signoff/monarc.toml` that made it, run
with `signoff run signoff/monarc.toml` unless the row says otherwise. A row
that is not met is listed in `signoff/pending` with its figure.

RESULTS_TABLE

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
