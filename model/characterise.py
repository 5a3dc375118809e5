#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characterise.py   Fits the real-number model at the run's corner
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import flip_point as fp  # noqa: E402
import offset  # noqa: E402
from make_decks import fixture_instance  # noqa: E402

SCORER = ROOT / "model" / "score.py"
IMAGE = ROOT / "tests" / "cases" / "test_image.txt"
STDCELLS = offset.STDCELLS

# ----------------------------------------------------------------------------
# Front end (ns, V)
# ----------------------------------------------------------------------------

FIT_LEVELS = [0.70, 0.80, 0.90, 1.00, 1.10, 1.20]
CHEAP_LEVELS = [0.70, 0.82, 0.95, 1.08, 1.20]
AGREEMENT_LEVELS = [0.75, 0.85, 0.95, 1.05, 1.15]
FIT_LIMIT = 0.02            # largest relative residual of a front-end fit
ARRIVAL_WIRE = "26.1f"      # the centre's own arrival wire in the extracted centre cell
RELEASE = 0.5               # ctrl source edge after the operating point
EDGE = 0.1
FORCE_AT = 2.0              # force source edge, test mode
BRANCH_STOP = 45.0
BRANCH_PRINT = 0.05
BRANCH_MAX_STEP = 0.2
FORCE_STOP = 6.0

# ----------------------------------------------------------------------------
# Detectors and mutexes (ps in the stimulus, ns elsewhere)
# ----------------------------------------------------------------------------
# Each event leads with one group of neighbours and trails with another, so
# that one event times both trees, and drops every input at FALL_PS, which
# leaves the trees 3 ns to reset as in the skew bench. The centre rises
# first in every event but the last, where it comes after the neighbours so
# that both flags are also timed from the other grant.

PERIOD_PS = 4700
CENTRE_PS = 100
EARLY_PS = 300
MIDDLE_PS = 650
LATE_PS = 1000
CENTRE_LATE_PS = 1100
FALL_PS = 1700
EDGE_PS = 50
WITHIN_PAIR = (2, 3)        # in one four-input gate of each tree
ACROSS_PAIR = (1, 5)
QUADS = [((1, 2, 3, 4), (5, 6, 7, 8)), ((1, 2, 5, 6), (3, 4, 7, 8))]
WINDOW_SPACINGS_PS = [10, 25]
EVENT_MAX_STEP_PS = 10

RACE_START = 0.3            # request source edges in a mutex race
RACE_STOP = 2.5
RACE_MAX_STEP = 0.005
BRACKET = 0.015             # either side of equal requests
RESOLUTION = 0.0005         # request difference at which a bisection stops
RACE_LIMIT = 12

# ----------------------------------------------------------------------------
# Centre cell and tile (ns)
# ----------------------------------------------------------------------------

SENSE_MARGIN = 0.1          # aimed request lead or lag at both mutexes
SENSE_MINIMUM = 0.05        # measured lead or lag that a sense race must show
SENSE_TAIL = 1.5
TILE_TAIL = 3.0
CENTRE = "xfix.xtile.xcentre"
TILE_NODES = ([f"xfix.xtile.arrival{k}" for k in range(1, 9)] + [f"{CENTRE}.arrival0"]
              + [f"{CENTRE}.{net}" for net in ("first", "centre_first", "last", "centre_last")]
              + ["xfix.ctrl", "flag_max", "flag_min"])
SENSE_CLEAR = 0.010         # request difference that decides a mutex whatever its offset
SENSE_STEP = 0.030          # V, centre step of the race that settles the senses
REFERENCE = 1.200

JUDGED = ("max_hit_pct", "min_hit_pct", "false_flags")


class BenchError(Exception):
    """A run or a fit that gives no model."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runner:
    """ngspice sessions and batch runs in the bench's folder."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.sessions = []
        self.transients = 0

    def includes(self, stdcells=False, centre=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if stdcells:
            lines.append(f".include {STDCELLS}")

        # A configuration that does not list the drawn centre cell simulates
        # it from its schematic, which the netlist then lacks.
        if centre and not re.search(r"^\s*\.subckt\s+centre\s", Path(self.netlist).read_text(),
                                    re.IGNORECASE | re.MULTILINE):
            lines.append(f".include {ROOT / 'cells' / 'centre.spice'}")
        return lines

    def session(self, deck, label):
        session = offset.Session(self.folder, deck, label)
        self.sessions.append(session)
        return session

    def transient(self, session, label, command, nodes):
        """One transient of a session; the saved nodes as arrays, time in ns."""
        self.transients += 1
        raw = self.folder / f"{label}.raw"
        vectors = " ".join(f"v({node})" for node in nodes)
        log = session.run([command, f"write {raw.name} {vectors}"])
        offset.fatal(label, log)
        if not raw.exists():
            raise BenchError(f"{label}: no raw file written")
        data = fit.read_raw(raw.read_bytes())
        raw.unlink()
        missing = [node for node in nodes if f"v({node})" not in data]
        if missing:
            raise BenchError(f"{label}: raw file lacks {missing}")
        waves = {node: data[f"v({node})"] for node in nodes}
        waves["time"] = data["time"] * 1e9
        return waves

    def close(self, abort=False):
        while self.sessions:
            session = self.sessions.pop()
            if abort:
                session.kill()
            else:
                session.close()

    def rise(self, waves, node, after=0.0, before=np.inf):
        return fit.crossing(waves["time"], waves[node], self.vdd / 2, after, before)


def control_lines(ctrl_source):
    return [
        f"v_ctrl     ctrl_source   0 {ctrl_source}",
        "r_ctrl     ctrl_source   ctrl_drive 100",
        "x_ctrl     ctrl ctrl_drive supply 0 sg13g2_buf_4",
    ]


def flag_loads():
    return ["c_flag_max    flag_max 0 5f", "c_flag_min    flag_min 0 5f"]


def driver(name, source):
    """The front end's last two inverters, its arrival wire and a source behind 200 ohm."""
    return [
        f"r_drive_{name}   {source} in_{name} 200",
        f"xmp_fall_{name}  fall_{name} in_{name}   supply supply sg13_lv_pmos w=2u l=0.13u",
        f"xmn_fall_{name}  fall_{name} in_{name}   0      0      sg13_lv_nmos w=1u l=0.13u",
        f"xmp_rise_{name}  a{name}     fall_{name} supply supply sg13_lv_pmos w=4u l=0.13u ng=2",
        f"xmn_rise_{name}  a{name}     fall_{name} 0      0      sg13_lv_nmos w=2u l=0.13u ng=2",
        f"c_wire_{name}    a{name}     0 {ARRIVAL_WIRE}",
    ]


# ----------------------------------------------------------------------------
# Front end on a pixel line
# ----------------------------------------------------------------------------
# The branch's arrival carries the centre's arrival wire and one input of
# each tree, drawn here as gate-only devices of the trees' input sizes.

def branch_deck(runner):
    vdd = runner.vdd
    lines = ["* model characterisation, one front end on a pixel line"] + runner.includes(stdcells=True) + [
        "",
        "v_supply   supply 0 {vdd}",
        "v_pixel    source 0 1.2",
        "v_test     test_source 0 0",
        f"v_force    force_source 0 pulse(0 0 {FORCE_AT:g}n {EDGE:g}n {EDGE:g}n 50n 100n)",
    ] + control_lines(f"pwl(0 0 {RELEASE:g}n 0 {RELEASE + EDGE:g}n {vdd:g})") + [
        "r_test     test_source test_drive 100",
        "x_test     test test_drive supply 0 sg13g2_buf_2",
        "r_force    force_source force_drive 100",
        "x_force    force force_drive supply 0 sg13g2_buf_1",
        "x_control  supply 0 ctrl test precharge_n evaluate control",
        "c_precharge_n precharge_n 0 10f",
        "c_evaluate    evaluate    0 10f",
        "",
        "r_line     source line 20k",
        "c_line     line   0    10f",
        "x_branch   supply 0 line precharge_n evaluate force arrival frontend",
        "x_others   supply 0 line precharge_n evaluate 0 others frontend m=8",
        "",
        "* tree inputs and wire",
        "xmn_or     0      arrival 0      0      sg13_lv_nmos w=1.3u l=0.13u",
        "xmp_or     supply arrival supply supply sg13_lv_pmos w=0.5u l=0.13u m=2",
        "xmn_and    0      arrival 0      0      sg13_lv_nmos w=1u   l=0.13u m=2",
        "xmp_and    supply arrival supply supply sg13_lv_pmos w=0.3u l=0.13u",
        f"c_arrival  arrival 0 {ARRIVAL_WIRE}",
        "",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Branch:
    def __init__(self, runner):
        self.runner = runner
        self.session = runner.session(branch_deck(runner), "branch")
        self.ctrl_ns = None

    def crossing(self, volts):
        """ctrl rise to arrival, both at VDD/2, with the pixel source at volts."""
        label = f"branch_{volts * 1000:.0f}mv"
        self.session.run([f"alter v_pixel dc={volts:.6f}"])
        waves = self.runner.transient(
            self.session, label,
            f"tran {BRANCH_PRINT:g}n {BRANCH_STOP:g}n 0 {BRANCH_MAX_STEP:g}n", ["ctrl", "arrival"])
        ctrl = self.runner.rise(waves, "ctrl")
        self.ctrl_ns = ctrl
        return self.runner.rise(waves, "arrival", after=ctrl) - ctrl

    def force(self):
        """force rise to arrival in test mode, force coming after ctrl."""
        vdd = self.runner.vdd
        self.session.run([
            f"alter v_test dc={vdd:g}",
            f"alter @v_force[pulse] = [ 0 {vdd:g} {FORCE_AT:g}n {EDGE:g}n {EDGE:g}n 50n 100n ]",
        ])
        waves = self.runner.transient(
            self.session, "branch_force",
            f"tran {BRANCH_PRINT:g}n {FORCE_STOP:g}n 0 0.02n", ["ctrl", "force", "arrival"])
        self.session.run(["alter v_test dc=0",
                          f"alter @v_force[pulse] = [ 0 0 {FORCE_AT:g}n {EDGE:g}n {EDGE:g}n 50n 100n ]"])
        ctrl = self.runner.rise(waves, "ctrl")
        force = self.runner.rise(waves, "force", after=ctrl)
        if self.runner.rise(waves, "arrival") < force:
            raise BenchError("test mode: the arrival rose before force")
        return self.runner.rise(waves, "arrival", after=force) - force


def fit_branch(branch, levels):
    times = [branch.crossing(volts) for volts in levels]
    for volts, time in zip(levels, times):
        print(f"branch {volts:.3f} V: {time:.4f} ns from ctrl to arrival")
    params, residual = fit.fit_frontend(levels, times)
    print(f"front-end fit: largest residual {residual * 100:.3f} % against {FIT_LIMIT * 100:g} %")
    if residual > FIT_LIMIT:
        raise BenchError(f"front-end fit misses a point by {residual * 100:.2f} %")
    return params


# ----------------------------------------------------------------------------
# Detectors and mutexes
# ----------------------------------------------------------------------------
# Both trees and both mutexes are wired as in the centre cell. The centre
# input of each tree has a driver of its own, so that one race can bisect
# both mutexes at once; in the events both drivers share one source.

def detector_circuit():
    lines = ["v_supply   supply 0 {vdd}", ""]
    for position in range(1, 9):
        lines += driver(str(position), f"drive{position}")
    lines += driver("0f", "drive_first") + driver("0l", "drive_last") + [
        "",
        "x_first       supply 0 a1 a2 a3 a4 a5 a6 a7 a8 a0f first centre_first first_arrival",
        "x_last        supply 0 a1 a2 a3 a4 a5 a6 a7 a8 a0l last  centre_last  last_arrival",
    ] + mutexes()
    return lines


def mutexes():
    """Both arbiters as in the centre cell, 2 fF on each request and 5 fF on each flag."""
    return [
        "c_first        first        0 2f",
        "c_centre_first centre_first 0 2f",
        "c_last         last         0 2f",
        "c_centre_last  centre_last  0 2f",
        "x_mutex_max   supply 0 centre_first first flag_max  beaten_max mutex",
        "x_mutex_min   supply 0 centre_last  last  beaten_min flag_min  mutex",
        "c_flag_max    flag_max 0 5f",
        "c_flag_min    flag_min 0 5f",
    ]


def event_schedule():
    """(centre rise, {position: rise}, spaced) in ps from each event's start."""
    def event(lead=(), trail=(), spacing=0, centre=CENTRE_PS):
        rises = {position: MIDDLE_PS for position in range(1, 9)}
        for index, position in enumerate(lead):
            rises[position] = EARLY_PS + index * spacing
        for index, position in enumerate(trail):
            rises[position] = LATE_PS + index * spacing
        return centre, rises, spacing > 0

    every = list(range(1, 9))
    schedule = [event(lead=every)]
    for position in every:
        schedule.append(event(lead=[position], trail=[(position + 3) % 8 + 1]))
    schedule.append(event(lead=WITHIN_PAIR, trail=ACROSS_PAIR))
    schedule.append(event(lead=ACROSS_PAIR, trail=WITHIN_PAIR))
    for lead, trail in QUADS:
        schedule.append(event(lead=lead, trail=trail))
    for spacing in WINDOW_SPACINGS_PS:
        schedule.append(event(lead=WITHIN_PAIR, trail=ACROSS_PAIR, spacing=spacing))
    schedule.append(event(lead=every))
    schedule.append(event(lead=every, centre=CENTRE_LATE_PS))
    return schedule


def pwl(rises, vdd):
    points = ["0 0"]
    for index, rise in enumerate(rises):
        fall = index * PERIOD_PS + FALL_PS
        points.append(f"{rise}p 0 {rise + EDGE_PS}p {vdd:g} {fall}p {vdd:g} {fall + EDGE_PS}p 0")
    return "pwl(" + " ".join(points) + ")"


EVENT_NODES = ([f"a{position}" for position in range(1, 9)] + ["a0f", "a0l", "first", "centre_first",
               "last", "centre_last", "flag_max", "beaten_max", "beaten_min", "flag_min"])
GRANTS = ("flag_max", "beaten_max", "beaten_min", "flag_min")


def detector_events(runner):
    """Tree and replica parameters, flag_ns, and the arrival drivers' own delay."""
    schedule = event_schedule()
    vdd = runner.vdd
    centre = [index * PERIOD_PS + event[0] for index, event in enumerate(schedule)]
    sources = [f"v_drive_first drive_first 0 {pwl(centre, vdd)}",
               f"v_drive_last  drive_last  0 {pwl(centre, vdd)}"]
    for position in range(1, 9):
        rises = [index * PERIOD_PS + event[1][position] for index, event in enumerate(schedule)]
        sources.append(f"v_drive{position} drive{position} 0 {pwl(rises, vdd)}")
    deck = "\n".join(["* model characterisation, detector events"] + runner.includes()
                     + [""] + detector_circuit() + [""] + sources
                     + ["", ".control", "set num_threads=1", ".endc", ".end"]) + "\n"
    session = runner.session(deck, "events")
    stop = len(schedule) * PERIOD_PS
    waves = runner.transient(session, "events", f"tran 5p {stop}p 0 {EVENT_MAX_STEP_PS}p", EVENT_NODES)

    events, drive = [], []
    flag_delays = {True: [], False: []}
    rows = ["event " + " ".join(node for node in EVENT_NODES if node not in GRANTS)]
    for index in range(1, len(schedule)):
        start = index * PERIOD_PS / 1000
        end = start + FALL_PS / 1000
        event = {node: runner.rise(waves, node, start, end) for node in EVENT_NODES if node not in GRANTS}
        rows.append(f"{index} " + " ".join(f"{(event[node] - start) * 1000:.3f}" for node in event))
        event["a0_first"], event["a0_last"] = event.pop("a0f"), event.pop("a0l")
        event["spaced"] = schedule[index][2]
        events.append(event)
        drive += [event[f"a{position}"] - start - (schedule[index][1][position] + EDGE_PS / 2) / 1000
                  for position in range(1, 9)]

        centre_leads = schedule[index][0] < EARLY_PS
        if centre_leads:
            flag_delays[True].append(runner.rise(waves, "flag_max", start, end) - event["centre_first"])
            winners = ("flag_max", "beaten_min")
        else:
            flag_delays[False].append(runner.rise(waves, "flag_min", start, end) - event["last"])
            winners = ("beaten_max", "flag_min")
        for node in GRANTS:
            level = fit.logic_level(fit.level_at(waves["time"], waves[node], end - 0.05), vdd, node)
            if level != (node in winners):
                raise BenchError(f"event {index}: {node} reads {level} in a clearly decided race")
    (runner.folder / "events.txt").write_text("\n".join(rows) + "\n")

    params = fit.detector_parameters(events)
    params["flag_ns"] = float(np.mean([np.mean(delays) for delays in flag_delays.values()]))
    return params, float(np.mean(drive))


def race_deck(runner):
    """Both arbiters, each request driven through a copy of the trees' output buffers."""
    vdd = runner.vdd
    lines = ["* model characterisation, mutex races"] + runner.includes() + ["", "v_supply   supply 0 {vdd}"]
    for request in ("first", "centre_first", "last", "centre_last"):
        lines += [
            f"v_{request}    source_{request} 0 pulse(0 {vdd:g} {RACE_START:g}n {EDGE_PS}p {EDGE_PS}p 10n 20n)",
            f"r_{request}    source_{request} in_{request} 200",
            f"xmp_buf_{request} ready_{request} in_{request} supply supply sg13_lv_pmos w=1.5u l=0.13u",
            f"xmn_buf_{request} ready_{request} in_{request} 0      0      sg13_lv_nmos w=1.5u l=0.13u",
            f"xmp_out_{request} {request} ready_{request} supply supply sg13_lv_pmos w=3u l=0.13u",
            f"xmn_out_{request} {request} ready_{request} 0      0      sg13_lv_nmos w=1u l=0.13u",
        ]
    lines += [""] + mutexes() + ["", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tree_lead(params, tree):
    """Path from all eight neighbours together to the tree output, less the replica."""
    edge, _ = fit.tree_output(params, {position: 0.0 for position in range(1, 9)}, tree)
    return edge - params[f"{tree}_replica_ns"]


def mutex_offsets(runner):
    """Request differences at which each mutex's grant flips, both bisected at once.

    The requests come through identical buffers, so each race's difference
    is read at the mutex inputs: first - centre_first for the maximum and
    centre_last - last for the minimum, as in the model's equations.
    """
    session = runner.session(race_deck(runner), "races")
    vdd = runner.vdd
    searches = {kind: fit.Bisection(-BRACKET, BRACKET, RESOLUTION) for kind in ("max", "min")}
    requests = {"max": "centre_first", "min": "centre_last"}
    nodes = ["first", "centre_first", "last", "centre_last"] + list(GRANTS)
    for count in range(1, RACE_LIMIT + 1):
        if all(search.done() for search in searches.values()):
            break
        # a closed search keeps its mutex clear of a tie while the other goes on
        delays = {kind: BRACKET if search.done() else search.next() for kind, search in searches.items()}
        session.run([f"alter @v_{requests[kind]}[pulse] = [ 0 {vdd:g} {RACE_START + delay:.7f}n "
                     f"{EDGE_PS}p {EDGE_PS}p 10n 20n ]" for kind, delay in delays.items()])
        waves = runner.transient(session, f"race{count}",
                                 f"tran 1p {RACE_STOP:g}n 0 {RACE_MAX_STEP:g}n", nodes)
        read = RACE_STOP - 0.01
        levels = {node: fit.level_at(waves["time"], waves[node], read) for node in GRANTS}
        centre_wins = {"max": fit.grant(levels["flag_max"], levels["beaten_max"], vdd, f"race{count} maximum"),
                       "min": fit.grant(levels["beaten_min"], levels["flag_min"], vdd, f"race{count} minimum")}
        difference = {
            "max": runner.rise(waves, "first") - runner.rise(waves, "centre_first"),
            "min": runner.rise(waves, "centre_last") - runner.rise(waves, "last"),
        }
        for kind, search in searches.items():
            if not search.done():
                search.record(delays[kind], difference[kind], centre_wins[kind])
        winners = {kind: {True: "centre", False: "neighbour", None: "unresolved"}[wins]
                   for kind, wins in centre_wins.items()}
        print(f"race{count}: first - centre_first {difference['max'] * 1000:+.2f} ps ({winners['max']}), "
              f"centre_last - last {difference['min'] * 1000:+.2f} ps ({winners['min']})")
    if not all(search.done() for search in searches.values()):
        raise BenchError(f"mutex bisection not closed in {RACE_LIMIT} races")
    return {"max_offset_ns": searches["max"].flip(), "min_offset_ns": searches["min"].flip()}


# ----------------------------------------------------------------------------
# Centre cell's own wiring
# ----------------------------------------------------------------------------

def centre_deck(runner):
    vdd = runner.vdd
    lines = ["* model characterisation, centre cell wiring"] + runner.includes(stdcells=True, centre=True) + [
        "",
        "v_supply   supply 0 {vdd}",
        f"v_pixel    source 0 {REFERENCE}",
        "v_test     test 0 0",
    ] + control_lines(f"pwl(0 0 {RELEASE:g}n 0 {RELEASE + EDGE:g}n {vdd:g})") + [
        "x_control  supply 0 ctrl test precharge_n evaluate control",
        "c_precharge_n precharge_n 0 10f",
        "c_evaluate    evaluate    0 10f",
        "r_line     source line 20k",
        "c_line     line   0    10f",
        "x_others   supply 0 line precharge_n evaluate 0 others frontend m=8",
        f"v_neighbours neighbours 0 pulse(0 {vdd:g} 5n {EDGE_PS}p {EDGE_PS}p 50n 100n)",
        "",
    ]
    for position in range(1, 9):
        lines += driver(str(position), "neighbours")
    lines += ["",
              "xc supply 0 line precharge_n evaluate 0 a1 a2 a3 a4 a5 a6 a7 a8 flag_max flag_min centre",
              ] + flag_loads() + ["", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def centre_senses(runner, params, ctrl_ns, drive_ns):
    """max_sense and min_sense from one race with the centre clearly ahead and one behind."""
    vdd = runner.vdd
    session = runner.session(centre_deck(runner), "centre")
    arrival = ctrl_ns + float(fit.crossing_time(params, REFERENCE))
    or_lead, and_lead = tree_lead(params, "or"), tree_lead(params, "and")
    nodes = ["flag_max", "flag_min", "xc.arrival0", "xc.first", "xc.centre_first", "xc.last", "xc.centre_last"]
    flags = {}
    races = [("ahead", False), ("behind", False)]
    while races:
        race, retry = races.pop(0)
        base = arrival - drive_ns - EDGE_PS / 2000
        start = (base + SENSE_MARGIN - min(or_lead, and_lead) if race == "ahead"
                 else base - SENSE_MARGIN - max(or_lead, and_lead))
        session.run([f"alter @v_neighbours[pulse] = [ 0 {vdd:g} {start:.6f}n {EDGE_PS}p {EDGE_PS}p 50n 100n ]"])
        stop = max(start, arrival) + SENSE_TAIL
        label = f"centre_{race}" + ("_again" if retry else "")
        waves = runner.transient(session, label, f"tran 5p {stop:.4f}n 0 0.1n", nodes)

        # Mismatch can move the centre's own branch well away from the fixture's,
        # so every later race is aimed from the arrival measured here.
        arrival = runner.rise(waves, "xc.arrival0")
        max_margin = runner.rise(waves, "xc.first") - runner.rise(waves, "xc.centre_first")
        min_margin = runner.rise(waves, "xc.last") - runner.rise(waves, "xc.centre_last")
        print(f"centre race, centre {race}: first - centre_first {max_margin * 1000:+.1f} ps, "
              f"last - centre_last {min_margin * 1000:+.1f} ps")
        sign = 1 if race == "ahead" else -1
        if sign * max_margin < SENSE_MINIMUM or sign * min_margin < SENSE_MINIMUM:
            if retry:
                raise BenchError(f"centre race {race}: the centre is not clearly {race} at both mutexes")
            races.append((race, True))
            continue
        read = stop - 0.05
        flags[race] = {flag: fit.logic_level(fit.level_at(waves["time"], waves[flag], read), vdd, flag)
                       for flag in ("flag_max", "flag_min")}
    return {"max_sense": fit.sense(flags["ahead"]["flag_max"], flags["behind"]["flag_max"]),
            "min_sense": fit.sense(flags["behind"]["flag_min"], flags["ahead"]["flag_min"])}


# ----------------------------------------------------------------------------
# Scoring
# ----------------------------------------------------------------------------

def write_params(folder, params, title):
    path = folder / "params.txt"
    path.write_text(fit.parameter_text(params, title))
    for name, value in params.items():
        print(f"parameter {name} {value:.6g}")
    return path


def score(params_path, folder, figures):
    result = subprocess.run([sys.executable, str(SCORER), str(IMAGE), "--params", str(params_path),
                             "--work", str(folder / "score")], cwd=ROOT, capture_output=True, text=True)
    (folder / "score.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"scorer exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    found = {}
    for line in result.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0] in JUDGED:
            found[parts[0]] = float(parts[2])
        elif line.strip() and not line.startswith(("missed ", "false ")):
            print(f"score: {line.strip()}")
    missing = [name for name in figures if name not in found]
    if missing:
        raise BenchError(f"scorer printed no {missing}")
    return {name: found[name] for name in figures}


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def characterise(runner, levels):
    """Every parameter of the model at this corner."""
    branch = Branch(runner)
    params = fit_branch(branch, levels)
    params["force_ns"] = branch.force()
    params["vdd_v"] = runner.vdd
    detectors, drive_ns = detector_events(runner)
    params.update(detectors)
    params.update(mutex_offsets(runner))
    params.update(centre_senses(runner, params, branch.ctrl_ns, drive_ns))
    return params


def model_bench(runner):
    params = characterise(runner, FIT_LEVELS)
    runner.close()
    path = write_params(runner.folder, params, f"model parameters at {os.environ['SIGNOFF_CORNER']}")
    for name, value in score(path, runner.folder, JUDGED).items():
        print(f"{name} = {value:g}")


def agreement_bench(runner):
    branch = Branch(runner)
    params = fit_branch(branch, FIT_LEVELS)
    points = []
    for volts in AGREEMENT_LEVELS:
        transistor = branch.crossing(volts)
        model = float(fit.crossing_time(params, volts))
        points.append((volts, model, transistor))
        print(f"agreement {volts:.3f} V: model {model:.4f} ns, transistors {transistor:.4f} ns, "
              f"{100 * (model / transistor - 1):+.3f} %")
    runner.close()
    for name in ("t0_ns", "k_ns", "vt_v", "slope_v"):
        print(f"parameter {name} {params[name]:.6g}")
    error, volts = fit.worst_error(points)
    print(f"largest error at {volts:.3f} V")
    print(f"error_pct = {error:.4f}")


def tile_deck(runner):
    """The offset bench's race circuit, saving the arrivals and detector outputs."""
    lines = (["* model characterisation, one race of the tile"]
             + offset.includes(runner.header, runner.netlist) + [
        ".include precharge.nodeset",
        "",
        "v_supply  supply        0 {vdd}",
        "v_load    load_supply   0 {vdd}",
        "v_driver  driver_supply 0 {vdd}",
        f"v_ctrl    ctrl_source   0 pwl(0 0 {offset.RELEASE:g}n 0 {offset.RELEASE + offset.EDGE:g}n {{vdd}})",
        "v_test    test_source   0 0",
    ])
    lines += [f"v_pixel{k}  pixel_source{k} 0 {REFERENCE}" for k in range(9)]
    lines += fixture_instance()
    lines += [".control", "set num_threads=1", "save " + " ".join(f"v({node})" for node in TILE_NODES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


class TileRaces:
    """Races of the whole tile from its precharge operating point, one session."""

    def __init__(self, runner):
        self.runner = runner
        bench = offset.Bench(runner.folder, runner.header, runner.netlist, runner.vdd)
        bench.precharge()
        self.session = runner.session(tile_deck(runner), "tile")
        self.count = 0

    def race(self, params, centre):
        """Crossing times (ns after ctrl) and flag levels, neighbours at 1.2 V."""
        runner = self.runner
        self.count += 1
        self.session.run([f"alter v_pixel0 dc={centre:.6f}"])
        stop = offset.RELEASE + float(fit.crossing_time(params, min(centre, REFERENCE))) + TILE_TAIL
        waves = runner.transient(self.session, f"tile{self.count}",
                                 f"tran {offset.PRINT_STEP:g}n {stop:.4f}n 0 {offset.MAX_STEP:g}n", TILE_NODES)
        ctrl = runner.rise(waves, "xfix.ctrl")
        nodes = ([(f"a{k}", f"xfix.xtile.arrival{k}") for k in range(1, 9)] + [("a0", f"{CENTRE}.arrival0")]
                 + [(net, f"{CENTRE}.{net}") for net in ("first", "centre_first", "last", "centre_last")])
        times = {name: runner.rise(waves, node, after=ctrl) - ctrl for name, node in nodes}
        flags = {}
        for flag in ("flag_max", "flag_min"):
            level = fit.level_at(waves["time"], waves[flag], stop - 0.05)
            flags[flag] = fit.logic_level(level, runner.vdd, flag)
            if flags[flag]:
                times[flag] = runner.rise(waves, flag, after=ctrl) - ctrl
        return times, flags


def race_trees(times):
    """Tree, replica and arbiter parameters read off one race of the tile.

    The branches' own spread leaves one neighbour well ahead of the others
    and one well behind, so each tree output gives the single-input delay of
    that path, with this sample's mismatch in it. Position and input-count
    terms are not characterised here and are left at zero, and so is the
    arbiters' offset (0.24 ps at typical in the model bench).
    """
    neighbours = [times[f"a{k}"] for k in fit.POSITIONS]
    or_delay = times["first"] - min(neighbours)
    and_delay = times["last"] - max(neighbours)
    params = {"or_window_ns": 0.0, "and_window_ns": 0.0,
              "or_replica_ns": times["centre_first"] - times["a0"],
              "and_replica_ns": times["centre_last"] - times["a0"],
              "max_offset_ns": 0.0, "min_offset_ns": 0.0}
    for position in fit.POSITIONS:
        params[f"or_delay_ns_{position}"] = or_delay
        params[f"and_delay_ns_{position}"] = and_delay
        params[f"or_count_ns_{position}"] = 0.0
        params[f"and_count_ns_{position}"] = 0.0
    return params


def race_senses(times, flags):
    """Flag senses and flag delay from a race, or None where a mutex was too close to call."""
    max_margin = times["first"] - times["centre_first"]
    min_margin = times["centre_last"] - times["last"]
    if min(abs(max_margin), abs(min_margin)) < SENSE_CLEAR:
        return None
    senses = {"max_sense": 1.0 if flags["flag_max"] == (max_margin > 0) else -1.0,
              "min_sense": 1.0 if flags["flag_min"] == (min_margin > 0) else -1.0}
    delays = []
    if flags["flag_max"]:
        delays.append(times["flag_max"] - min(times["first"], times["centre_first"]))
    if flags["flag_min"]:
        delays.append(times["flag_min"] - min(times["last"], times["centre_last"]))
    senses["flag_ns"] = float(np.mean(delays)) if delays else None
    return senses


def mismatch_bench(runner):
    branch = Branch(runner)
    params = fit_branch(branch, CHEAP_LEVELS)
    params["force_ns"] = branch.force()
    params["vdd_v"] = runner.vdd
    tile = TileRaces(runner)
    times, flags = tile.race(params, REFERENCE)
    params.update(race_trees(times))

    # A centre clearly ahead settles any sense that the first race left open.
    senses = race_senses(times, flags)
    if senses is None or senses["flag_ns"] is None:
        ahead, ahead_flags = tile.race(params, REFERENCE + SENSE_STEP)
        senses = race_senses(ahead, ahead_flags)
        if senses is None or senses["flag_ns"] is None:
            raise BenchError(f"the centre {SENSE_STEP * 1000:g} mV up decides no flag clearly")
    params.update(senses)
    runner.close()

    params.update(fit.mismatch_offsets(params, times, REFERENCE))
    for k in range(9):
        print(f"tile arrival {k}: {times[f'a{k}']:.4f} ns after ctrl, offset {params[f'offset_v_{k}'] * 1000:+.3f} mV")
    path = write_params(runner.folder, params,
                        f"model parameters at {os.environ['SIGNOFF_CORNER']}, seed {os.environ.get('SIGNOFF_SEED', '')}")
    print(f"max_hit_pct = {score(path, runner.folder, ['max_hit_pct'])['max_hit_pct']:g}")


BENCHES = {"model": model_bench, "agreement": agreement_bench, "mismatch": mismatch_bench}


def main(argv):
    parser = argparse.ArgumentParser(description="Characterise and score the real-number model")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args(argv).bench

    runner = Runner(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                    os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    try:
        BENCHES[bench](runner)
    finally:
        runner.close(abort=True)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{bench}: {runner.transients} transients, "
              f"{cpu.ru_utime + cpu.ru_stime:.1f} CPU-seconds of child processes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, fit.FitError, fp.FlipError, KeyError, OSError, ValueError) as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
