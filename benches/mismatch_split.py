#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_split.py   Decision and branch spread of one mismatch sample
# ----------------------------------------------------------------------------

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import fit  # noqa: E402
import flip_point as fp  # noqa: E402
import offset  # noqa: E402
from make_decks import fixture_instance  # noqa: E402
from wire_loads import NetlistError, logical_lines  # noqa: E402

LINE_LOAD = ROOT / "build" / "pex" / "line_load.spice"

REFERENCE = 1.200           # V, every pixel
STEP = 0.001                # V, pixel step of the lead copy
RELEASE = offset.RELEASE    # ns, ctrl source edge after the operating point
EDGE = offset.EDGE
FIXTURE_STOP = 14.0         # ns
PRINT_STEP = offset.PRINT_STEP
MAX_STEP = offset.MAX_STEP
TILE_TAIL = 2.0             # ns after the fixture's slowest branch
LOW = 0.1                   # of VDD, every saved node before the release

# ----------------------------------------------------------------------------
# Device groups of the extracted front end
# ----------------------------------------------------------------------------
# A MOS belongs to a group by its terminal nets, which the extraction keeps.
# Drain and source are taken as a pair, since Magic writes them either way.
# The stop group is the series switch of a front end that has one, or the
# gate that drives the cascode's gate in one that stops through it.

GROUPS = ["pixel", "cascode", "stop", "threshold", "first_buffer", "latch",
          "buffers", "precharge", "test", "capacitors"]
COPIES = GROUPS + ["all", "none"]
LEAD_COPY = "step"

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
MIM_MODEL = "cap_cmim"


class SplitError(Exception):
    """A netlist, run or figure that gives no split."""


def mos_group(drain, gate, source):
    """The device group of one MOS of the front end, from its nets."""
    channel = {drain, source}
    rules = {
        "pixel": gate == "pixel",
        "cascode": gate in {"evaluate", "enable"} and "node" in channel,
        "stop": (gate == "falling" and bool(channel & {"cascode", "drain"}))
                or bool(channel & {"enable", "enable_n", "middle"}),
        "threshold": gate == "node",
        "first_buffer": gate == "sense" or "stack" in channel,
        "latch": ("sense" in channel and gate != "node")
                 or (gate == "precharge_n" and bool(channel & {"sharp", "precharge"})),
        "buffers": gate in {"sharp", "rising", "falling"} and bool(channel & {"rising", "falling", "arrival"}),
        "precharge": gate == "precharge_n" and "node" in channel,
        "test": gate == "force",
    }
    matches = [group for group, hit in rules.items() if hit]
    if len(matches) != 1:
        found = " and ".join(matches) if matches else "no group"
        raise SplitError(f"MOS on {drain} {gate} {source} fits {found}")
    return matches[0]


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

def subckt_body(text, name):
    """Logical lines of one subcircuit, its .subckt and .ends lines included."""
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise SplitError(str(error)) from None
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise SplitError(f"expected one .subckt {name}, found {len(starts)}")
    for end in range(starts[0] + 1, len(lines)):
        keyword = lines[end].split()[0].lower()
        if keyword == ".ends":
            return lines[starts[0]:end + 1]
        if keyword == ".subckt":
            break
    raise SplitError(f".subckt {name} has no .ends of its own")


def element(line):
    """(kind, nets) of one element line: kind is mos, mim or passive."""
    words = line.split()
    letter = words[0][0].lower()
    if letter == "x":
        positional = []
        for word in words[1:]:
            if "=" in word:
                break
            positional.append(word)
        if not positional:
            raise SplitError(f"instance without nets: {line}")
        model, nets = positional[-1].lower(), positional[:-1]
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise SplitError(f"MOS with {len(nets)} nets: {line}")
            return "mos", nets
        if model == MIM_MODEL:
            if len(nets) != 2:
                raise SplitError(f"capacitor with {len(nets)} nets: {line}")
            return "mim", nets
        raise SplitError(f"unknown instance: {line}")
    if letter in "cr":
        if len(words) < 4:
            raise SplitError(f"element line too short: {line}")
        return "passive", words[1:3]
    raise SplitError(f"unexpected element: {line}")


def quiet(line):
    """The element line with its mismatch switched off."""
    words = [word for word in line.split() if not word.lower().startswith("mm_ok=")]
    return " ".join(words + ["mm_ok=0"])


def split_copy(text, subckt, name, mismatched):
    """A copy of subckt named name, mismatch left on only where mismatched(kind, nets) holds."""
    body = subckt_body(text, subckt)
    header = body[0].split()
    lines = [" ".join([header[0], name] + header[2:])]
    for line in body[1:-1]:
        if line.startswith("."):
            raise SplitError(f"unexpected control line in {subckt}: {line}")
        kind, nets = element(line)
        if kind == "passive" or mismatched(kind, nets):
            lines.append(line)
        else:
            lines.append(quiet(line))
    lines.append(f".ends {name}")
    return lines


def in_group(group):
    def test(kind, nets):
        if kind == "mim":
            return group == "capacitors"
        return mos_group(nets[0], nets[1], nets[2]) == group
    return test


def frontend_copies(text):
    """A front end for each copy of the fixture, each group checked to hold a device."""
    body = subckt_body(text, "frontend")
    counts = dict.fromkeys(GROUPS, 0)
    for line in body[1:-1]:
        kind, nets = element(line)
        if kind == "mim":
            counts["capacitors"] += 1
        elif kind == "mos":
            counts[mos_group(nets[0], nets[1], nets[2])] += 1
    empty = [group for group, count in counts.items() if not count]
    if empty:
        raise SplitError(f"no front-end device in group {', '.join(empty)}")

    lines = []
    for group in GROUPS:
        lines += split_copy(text, "frontend", f"frontend_{group}", in_group(group)) + [""]
    lines += split_copy(text, "frontend", "frontend_all", lambda kind, nets: True) + [""]
    lines += split_copy(text, "frontend", "frontend_none", lambda kind, nets: False)
    return lines, counts


# ----------------------------------------------------------------------------
# Line fixture
# ----------------------------------------------------------------------------
# Each copy is one front end on its own 20 kohm, 10 fF line with eight
# loads (m=8) and the centre's arrival load, as in the model's branch deck.
# The loads are the cut-down race loads, since the run is one race from the
# operating point. Loads and control have no mismatch, so each copy spreads
# only by its own group. One control block with m set to the number of
# copies drives them all: identical blocks in parallel on identical loads
# give each copy the edges of a control block of its own, at a fraction of
# the devices.
#
# In the first runs the copy without mismatch moved by a few ps from one
# sample to the next, with the kit's buffer on ctrl mismatched and one time
# grid for every copy. Each copy is therefore taken against that copy of
# the same run, and the lead is the crossing-time difference of two copies
# without mismatch whose pixels are 1 mV apart.

def fixture_copy(name, subckt, source):
    return [
        f"r_line_{name}     {source} line_{name} 20k",
        f"c_line_{name}     line_{name} 0 10f",
        f"x_branch_{name}   supply 0 line_{name} precharge_n evaluate 0 arrival_{name} {subckt}",
        f"x_loads_{name}    supply 0 line_{name} precharge_n evaluate 0 0 line_load_quiet m=8",
        f"xmn_or_{name}     0      arrival_{name} 0      0      sg13_lv_nmos w=1.3u l=0.13u mm_ok=0",
        f"xmp_or_{name}     supply arrival_{name} supply supply sg13_lv_pmos w=0.5u l=0.13u m=2 mm_ok=0",
        f"xmn_and_{name}    0      arrival_{name} 0      0      sg13_lv_nmos w=1u   l=0.13u m=2 mm_ok=0",
        f"xmp_and_{name}    supply arrival_{name} supply supply sg13_lv_pmos w=0.3u l=0.13u mm_ok=0",
        f"c_arrival_{name}  arrival_{name} 0 {characterise.ARRIVAL_WIRE}",
        "",
    ]


def fixture_deck(header, netlist_text, load_text, vdd):
    copies, _ = frontend_copies(netlist_text)
    quiet_control = split_copy(netlist_text, "control", "control_quiet", lambda kind, nets: False)
    quiet_loads = split_copy(load_text, "line_load", "line_load_quiet", lambda kind, nets: False)
    count = len(COPIES) + 1
    lines = ["* mismatch split, one front end a device group on its own pixel line",
             f".include {header}", f".include {offset.STDCELLS}", ""]
    lines += copies + [""] + quiet_control + [""] + quiet_loads + [
        "",
        "v_supply   supply 0 {vdd}",
        f"v_pixel    source 0 {REFERENCE}",
        f"v_step     source_step 0 {REFERENCE + STEP:.4f}",
        f"v_ctrl     ctrl_source 0 pwl(0 0 {RELEASE:g}n 0 {RELEASE + EDGE:g}n {vdd:g})",
        "r_ctrl     ctrl_source ctrl_drive 100",
        "x_ctrl     ctrl ctrl_drive supply 0 sg13g2_buf_4",
        f"x_control  supply 0 ctrl 0 precharge_n evaluate control_quiet m={count}",
        f"c_precharge_n precharge_n 0 {10 * count}f",
        f"c_evaluate    evaluate    0 {10 * count}f",
        "",
    ]
    for name in COPIES:
        lines += fixture_copy(name, f"frontend_{name}", "source")
    lines += fixture_copy(LEAD_COPY, "frontend_none", "source_step")
    saved = " ".join(f"v(arrival_{name})" for name in COPIES + [LEAD_COPY])
    lines += [".control", "set num_threads=1", f"save v(ctrl) {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_low(runner, waves, nodes):
    for node in nodes:
        level = fit.level_at(waves["time"], waves[node], RELEASE)
        if level > LOW * runner.vdd:
            raise SplitError(f"{node} sits at {level:.3f} V before the release")


def branch_times(runner, deck):
    """Crossing time of every copy in ps after ctrl, and ctrl itself in ns."""
    session = runner.session(deck, "fixture")
    nodes = {name: f"arrival_{name}" for name in COPIES + [LEAD_COPY]}
    waves = runner.transient(session, "fixture", f"tran {PRINT_STEP:g}n {FIXTURE_STOP:g}n 0 {MAX_STEP:g}n",
                             ["ctrl"] + list(nodes.values()))
    settled_low(runner, waves, nodes.values())
    ctrl = runner.rise(waves, "ctrl")
    times = {name: 1000 * (runner.rise(waves, node, after=ctrl) - ctrl) for name, node in nodes.items()}
    return times, ctrl


def lead_ps_per_mv(times):
    """Arrival lead at the reference from the two unmismatched copies."""
    lead = (times["none"] - times[LEAD_COPY]) / (STEP * 1000)
    if not lead > 0:
        raise SplitError(f"a {STEP * 1000:g} mV higher pixel arrives {-lead:.2f} ps later")
    return lead


# ----------------------------------------------------------------------------
# Tile race
# ----------------------------------------------------------------------------
# The race starts from the DC operating point with ctrl low, where precharge
# sets every latch of the tile. The offset bench's precharge run, which
# costs about as much as the race, is left out: in a run at typical with it
# every crossing time below came out within 0.001 ps of a run without it.
# Every saved node must still be low when ctrl rises.

CENTRE = characterise.CENTRE
TILE_NODES = {f"a{k}": f"xfix.xtile.arrival{k}" for k in range(1, 9)}
TILE_NODES.update({"a0": f"{CENTRE}.arrival0"})
TILE_NODES.update({net: f"{CENTRE}.{net}" for net in ("first", "centre_first", "last", "centre_last")})


def tile_deck(header, netlist):
    lines = ["* mismatch split, one race of the tile"] + offset.includes(header, netlist) + [
        "",
        "v_supply  supply        0 {vdd}",
        "v_load    load_supply   0 {vdd}",
        "v_driver  driver_supply 0 {vdd}",
        f"v_ctrl    ctrl_source   0 pwl(0 0 {RELEASE:g}n 0 {RELEASE + EDGE:g}n {{vdd}})",
        "v_test    test_source   0 0",
    ]
    lines += [f"v_pixel{k}  pixel_source{k} 0 {REFERENCE}" for k in range(9)]
    lines += fixture_instance()
    saved = " ".join(f"v({node})" for node in ["xfix.ctrl"] + list(TILE_NODES.values()))
    lines += [".control", "set num_threads=1", f"save {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tile_times(runner, stop):
    """Arrivals and mutex inputs of one race in ns after ctrl, every pixel at the reference."""
    session = runner.session(tile_deck(runner.header, runner.netlist), "tile")
    nodes = ["xfix.ctrl"] + list(TILE_NODES.values())
    waves = runner.transient(session, "tile", f"tran {PRINT_STEP:g}n {stop:.4f}n 0 {MAX_STEP:g}n", nodes)
    settled_low(runner, waves, TILE_NODES.values())
    ctrl = runner.rise(waves, "xfix.ctrl")
    return {name: runner.rise(waves, node, after=ctrl) - ctrl for name, node in TILE_NODES.items()}


def decision_parts(times):
    """Each mutex's request difference split into the front ends' and the detectors' parts.

    Maximum: first - centre_first is the earliest neighbour arrival less the
    centre's own (front ends), plus the OR tree's path from that arrival less
    the replica's from the centre's (detectors). Minimum: centre_last - last
    is the centre's arrival less the latest neighbour's, plus the AND replica
    less the AND tree's path. Both sums are exact, so one race gives all three
    figures of each decision.
    """
    values = {name: fit.finite(times[name], name) for name in
              [f"a{k}" for k in range(9)] + ["first", "centre_first", "last", "centre_last"]}
    neighbours = [values[f"a{k}"] for k in range(1, 9)]
    earliest, latest, centre = min(neighbours), max(neighbours), values["a0"]
    return {
        "front_max": earliest - centre,
        "detector_max": (values["first"] - earliest) - (values["centre_first"] - centre),
        "decision_max": values["first"] - values["centre_first"],
        "front_min": centre - latest,
        "detector_min": (values["centre_last"] - centre) - (values["last"] - latest),
        "decision_min": values["centre_last"] - values["last"],
    }


def arrival_spread(times):
    """Standard deviation of the nine arrivals of one race."""
    arrivals = [fit.finite(times[f"a{k}"], f"a{k}") for k in range(9)]
    centre = sum(arrivals) / len(arrivals)
    return (sum((value - centre) ** 2 for value in arrivals) / (len(arrivals) - 1)) ** 0.5


# ----------------------------------------------------------------------------
# Sample
# ----------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    runner = characterise.Runner(Path(os.environ["SIGNOFF_DIR"]), header, netlist, vdd)
    try:
        # line fixture
        deck = fixture_deck(header, Path(netlist).read_text(), LINE_LOAD.read_text(), vdd)
        branches, ctrl = branch_times(runner, deck)
        runner.close()
        lead = lead_ps_per_mv(branches)
        spent = {"fixture": cpu_seconds()}
        print(f"fixture: lead {lead:.3f} ps/mV, crossing {branches['none']:.1f} ps without mismatch, "
              f"{branches['all']:.1f} ps with all", file=sys.stderr)

        # tile race
        stop = ctrl + max(branches.values()) / 1000 + TILE_TAIL
        times = tile_times(runner, stop)
        runner.close()
        parts = decision_parts(times)
        spent["tile"] = cpu_seconds() - sum(spent.values())
        for name, value in times.items():
            print(f"tile {name}: {value:.4f} ns after ctrl", file=sys.stderr)

        # mutex leaf
        # The leaf's two mutexes draw their own mismatch, not the centre
        # cell's, so they give the arbiters' spread and not this tile's offset.
        offsets = characterise.mutex_offsets(runner)
        runner.close()
        spent["mutex"] = cpu_seconds() - sum(spent.values())
        print("CPU-seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in spent.items()),
              file=sys.stderr)
    finally:
        runner.close(abort=True)

    figures = {"lead_ps_per_mv": lead, "crossing_ns": branches["none"] / 1000}
    for name in GROUPS + ["all"]:
        figures[f"branch_{name}_ps"] = branches[name] - branches["none"]
    for name, value in parts.items():
        figures[f"{name}_ps"] = 1000 * value
    figures["arrival_spread_ps"] = 1000 * arrival_spread(times)
    figures["mutex_max_ps"] = 1000 * offsets["max_offset_ns"]
    figures["mutex_min_ps"] = 1000 * offsets["min_offset_ns"]
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {fit.finite(value, name):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SplitError, characterise.BenchError, fit.FitError, fp.FlipError, KeyError, OSError,
            ValueError) as error:
        print(f"mismatch split failed: {error}", file=sys.stderr)
        sys.exit(1)
