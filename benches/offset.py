#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py   Decision offset of one mismatch sample at 1.2 V
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import flip_point as fp  # noqa: E402
from make_decks import fixture_instance  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" \
    / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

REFERENCE = 1.200           # V, neighbours and first run
STEP = 0.002                # V, second run above the first
CONFIRM = 0.0005            # V, confirmation runs either side of a flip

# ----------------------------------------------------------------------------
# Cycle timing (ns)
# ----------------------------------------------------------------------------

RAMP = 10.0
CTRL_RISE = 20.0
CTRL_EDGE = 0.1
EVALUATE = 10.0
READ_BEFORE_FALL = 1.0
CTRL_FALL = CTRL_RISE + CTRL_EDGE + EVALUATE
READ = CTRL_FALL - READ_BEFORE_FALL
STOP = READ + 0.1

# ngspice caps the time step at the print step unless told otherwise. A 0.2 ns
# cap keeps the flip points within 0.2 mV of a 5 ps run at a seventh of its CPU time.
STEP_NS = 0.05
MAX_STEP_NS = 0.2

CENTRE = "xfix.xtile.xcentre"
MUTEX_INPUTS = {
    "first": f"{CENTRE}.first",
    "centre_first": f"{CENTRE}.centre_first",
    "last": f"{CENTRE}.last",
    "centre_last": f"{CENTRE}.centre_last",
}
FLAGS = ["flag_max", "flag_min"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, vdd, centres):
    """One ngspice process, one transient per centre voltage."""
    lines = [
        "* offset bench, one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT}/benches/fixture.spice",
        f".include {ROOT}/cells/tile.spice",
        f".include {ROOT}/cells/centre.spice",
        "",
        f"v_supply  supply        0 pwl(0 0 {RAMP}n {{vdd}})",
        f"v_load    load_supply   0 pwl(0 0 {RAMP}n {{vdd}})",
        f"v_driver  driver_supply 0 pwl(0 0 {RAMP}n {{vdd}})",
        f"v_ctrl    ctrl_source   0 pwl(0 0 {CTRL_RISE}n 0 {CTRL_RISE + CTRL_EDGE}n {{vdd}} "
        f"{CTRL_FALL}n {{vdd}} {CTRL_FALL + CTRL_EDGE}n 0)",
        "v_test    test_source   0 0",
        f"v_pixel0  pixel_source0 0 {centres[0]}",
    ]
    lines += [f"v_pixel{k}  pixel_source{k} 0 {REFERENCE}" for k in range(1, 9)]
    lines += fixture_instance()
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({net})" for net in MUTEX_INPUTS.values()) + " v(flag_max) v(flag_min)",
    ]
    for run, centre in enumerate(centres):
        lines.append(f"alter v_pixel0 dc = {centre}")
        lines.append(f"tran {STEP_NS:g}n {STOP:g}n 0 {MAX_STEP_NS:g}n")
        for name, net in MUTEX_INPUTS.items():
            lines.append(f"meas tran {name}_{run} when v({net})={vdd / 2} rise=1 td={CTRL_RISE}n")
        for flag in FLAGS:
            lines.append(f"meas tran {flag}_{run} find v({flag}) at={READ:g}n")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, label, vdd, centres):
    """Run the transients and return each run's mutex input times and flag levels."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    path = folder / f"{label}.sp"
    path.write_text(deck(header, netlist, vdd, centres))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(log)
    if result.returncode != 0:
        raise fp.FlipError(f"{label}: ngspice exited with {result.returncode}")
    if "timestep too small" in log.lower():
        raise fp.FlipError(f"{label}: timestep too small")

    names = [f"{name}_{run}" for run in range(len(centres)) for name in list(MUTEX_INPUTS) + FLAGS]
    values = fp.read_measurements(log, names)
    runs = []
    for run, centre in enumerate(centres):
        times = {name: values[f"{name}_{run}"] for name in MUTEX_INPUTS}
        levels = {flag: values[f"{flag}_{run}"] for flag in FLAGS}
        for flag, level in levels.items():
            fp.flag_state(level, vdd)
        runs.append({"centre": centre, "times": times, "levels": levels})
    return runs


# ----------------------------------------------------------------------------
# Flip points and confirmation
# ----------------------------------------------------------------------------

def differences(run):
    times = run["times"]
    return {
        fp.MAXIMUM: fp.difference(fp.MAXIMUM, times["centre_first"], times["first"]),
        fp.MINIMUM: fp.difference(fp.MINIMUM, times["centre_last"], times["last"]),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    pair = simulate(folder, "pair", vdd, [REFERENCE, REFERENCE + STEP])
    flips = {}
    for kind in (fp.MAXIMUM, fp.MINIMUM):
        points = [(run["centre"], differences(run)[kind]) for run in pair]
        flips[kind] = fp.flip_point(kind, REFERENCE, points)
        leads = ", ".join(f"{d * 1e12:+.2f} ps at {v:.4f} V" for v, d in points)
        print(f"{kind}: centre margin {leads}, flip at {flips[kind]:.5f} V", file=sys.stderr)

    checks = [flips[fp.MAXIMUM] - CONFIRM, flips[fp.MAXIMUM] + CONFIRM,
              flips[fp.MINIMUM] - CONFIRM, flips[fp.MINIMUM] + CONFIRM]
    confirmation = simulate(folder, "confirm", vdd, [round(v, 7) for v in checks])
    fp.confirm(fp.MAXIMUM, confirmation[0]["levels"]["flag_max"],
               confirmation[1]["levels"]["flag_max"], vdd)
    fp.confirm(fp.MINIMUM, confirmation[2]["levels"]["flag_min"],
               confirmation[3]["levels"]["flag_min"], vdd)

    print(f"max_mv = {fp.offset_mv(flips[fp.MAXIMUM], REFERENCE):.4f}")
    print(f"min_mv = {fp.offset_mv(flips[fp.MINIMUM], REFERENCE):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (fp.FlipError, KeyError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
