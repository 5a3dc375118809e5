#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_decks.py   Writes the generated tile decks
# ----------------------------------------------------------------------------
"""Each deck evaluates the tile in its array fixture once for each pattern.

A pattern holds the nine pixel voltages (centre first, then clockwise from
north). Every evaluation is its own transient from the precharge operating
point, where the 20 kohm pixel lines are solved exactly, so a run needs
neither the supply ramp nor the microsecond of line settling that the
array's pixel setup time gives. The first evaluation of the function deck
starts from a supply ramp with ctrl low instead, followed by the plan's 1 us
precharge; the pixel sources hold their levels from the start, so the lines
have the ramp and that microsecond, one setup time (1.1 us), to settle. The
flags are read 1 ns before the run ends, which in the resolution and step
decks is 30 ns after ctrl rises. The expected flags come from the
exact comparison. The setup bench covers the settling
of a pixel line after a change, and the speed, energy and test-mode benches
evaluate the tile several times within one transient.
"""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Timing (ns)
# ----------------------------------------------------------------------------

RAMP = 100.0            # supply ramp with ctrl low, first function evaluation
FIRST_PRECHARGE = 1000.0
RELEASE = 5.0           # ctrl rise after the operating point
EVALUATE = 40.0         # ctrl high
RACE_EVALUATE = 31.0    # ctrl high in the one-race decks, flags read 30 ns after ctrl rises
EDGE = 0.1              # source edges
READ_BEFORE_FALL = 1.0
STEP_NS = 0.2           # print step
MAX_STEP_NS = 0.5       # time step cap, a 2 ns cap can stop a 0.7 V race with "timestep too small"
MARGIN_STEP_NS = 0.02   # cap where arbiter margins are read, within 0.2 ps of a 10 ps cap

DESCRIPTIONS = {
    "demo.sp": "Three evaluations of the tile at typical",
    "function.sp": "Flags over the function patterns",
    "resolution.sp": "Flags for 3 mV steps at both range ends",
    "resolution_schematic.sp": "Flags for 3 mV steps, schematic view",
    "step.sp": "Flags for 10 mV and 5 mV steps",
}

ORTHOGONAL = [1, 3, 5, 7]
DIAGONAL = [2, 4, 6, 8]

# Inputs with the slowest and the fastest single-input path through each
# tree, and the two slowest and two fastest of the OR tree (skew bench,
# extracted detectors, typical)
OR_SLOWEST = [2]
OR_FASTEST = [7]
OR_SLOWEST_PAIR = [2, 1]
OR_FASTEST_PAIR = [7, 8]
AND_SLOWEST = [2]
AND_FASTEST = [8]

# the one neighbour two steps from the centre while the other seven are one
CROWD_LONE = [1, 7]


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------

def function_patterns():
    """Evaluations over 0.7 to 1.2 V with 20 mV margins.

    Every neighbour position is the brightest neighbour once and the dimmest
    neighbour once, so it is the nearest competitor of each flag at least
    once, and the centre is the maximum, the minimum or neither in turn.
    """
    patterns = []
    levels = [0.70, 0.76, 0.83, 0.90, 0.97, 1.04, 1.11, 1.18]
    roles = ["max", "min", "middle", "max", "min", "middle", "max", "min"]
    for index in range(8):
        brightest = index + 1
        dimmest = (index + 4) % 8 + 1
        base = levels[index]
        if roles[index] == "max":
            centre, top, bottom = base + 0.020, base, base - 0.060
        elif roles[index] == "min":
            centre, top, bottom = base - 0.040, base + 0.020, base - 0.020
        else:
            centre, top, bottom = base, base + 0.020, base - 0.020
        pixels = [centre]
        for position in range(1, 9):
            if position == brightest:
                pixels.append(top)
            elif position == dimmest:
                pixels.append(bottom)
            else:
                span = top - bottom
                pixels.append(bottom + span * (0.3 + 0.05 * (position % 4)))
        patterns.append([min(1.2, max(0.7, v)) for v in pixels])
    patterns.append([1.200, 1.180, 1.150, 1.120, 1.100, 1.160, 1.170, 1.130, 1.140])
    patterns.append([0.700, 0.720, 0.800, 0.900, 1.000, 1.100, 1.200, 0.760, 0.850])
    patterns.append([0.950, 1.200, 0.700, 1.200, 0.700, 1.200, 0.700, 1.200, 0.700])
    patterns.append([1.180, 1.200, 1.200, 1.200, 1.200, 1.200, 1.200, 1.200, 1.200])
    return patterns


def resolution_patterns(levels):
    """Centre at each level with the neighbours at the other two.

    The orthogonal neighbours take one of the other levels and the diagonal
    ones the other, then the two are swapped.
    """
    patterns = []
    for centre in levels:
        others = [v for v in levels if v != centre]
        for orthogonal, diagonal in (others, others[::-1]):
            pixels = [centre] + [0.0] * 8
            for position in ORTHOGONAL:
                pixels[position] = orthogonal
            for position in DIAGONAL:
                pixels[position] = diagonal
            patterns.append(pixels)
    return patterns


def competitor_patterns(low, middle, high):
    """The centre beaten by one or two neighbours while the rest lie beyond it.

    For flag_max the competitors sit at high and the other neighbours at low,
    on the slowest and the fastest OR inputs, alone and in pairs. For flag_min
    one competitor sits at low and the rest at high, on the slowest and the
    fastest AND input. The centre is at middle, so neither flag is right.
    """
    patterns = []
    for competitors, near, far in ((OR_SLOWEST, high, low), (OR_FASTEST, high, low),
                                   (OR_SLOWEST_PAIR, high, low), (OR_FASTEST_PAIR, high, low),
                                   (AND_SLOWEST, low, high), (AND_FASTEST, low, high)):
        patterns.append([middle] + [near if position in competitors else far for position in range(1, 9)])
    return patterns


def crowd_patterns(low, middle, high):
    """The centre one step beyond seven neighbours and two beyond the eighth.

    For flag_max the centre is at high, seven neighbours at middle and one
    at low; for flag_min the centre is at low and the one at high. The many
    near neighbours arrive together, where each tree is at its fast (OR) or
    slow (AND) end.
    """
    patterns = []
    for centre, far in ((high, low), (low, high)):
        for lone in CROWD_LONE:
            patterns.append([centre] + [far if position == lone else middle for position in range(1, 9)])
    return patterns


def demo_patterns():
    """The centre the maximum, the minimum, then neither, 20 mV apart.

    All three lie above 1 V, where the nodes discharge in a few ns, to keep
    the demonstration short.
    """
    patterns = function_patterns()
    return [patterns[6], patterns[7], patterns[5]]


def step_patterns(high, low):
    """Centre against all eight neighbours, a step above and below."""
    return [[high] + [low] * 8, [low] + [high] * 8]


def expected(pixels):
    centre, neighbours = pixels[0], pixels[1:]
    return int(centre > max(neighbours)), int(centre < min(neighbours))


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def fixture_instance():
    """Idle force sources and the tile in its array fixture."""
    return [f"v_force{k} force_source{k} 0 0" for k in range(9)] + [
        "",
        "xfix supply load_supply driver_supply 0",
        "+ " + " ".join(f"pixel_source{k}" for k in range(9)),
        "+ ctrl_source test_source",
        "+ " + " ".join(f"force_source{k}" for k in range(9)),
        "+ flag_max flag_min fixture",
        "",
    ]


INCLUDES = [
    ".include $ROOT/benches/fixture.spice",
    ".include $ROOT/cells/tile.spice",
    ".include $ROOT/cells/centre.spice",
    ".csparam vdd_level = {vdd}",
]

# Every evaluation of these decks is one race from the precharge operating
# point, so the cut-down line loads serve, except where a deck's first
# evaluation follows a supply ramp or the view has no extracted load.
LOADS = {
    "array": [".include $ROOT/benches/loads_array.spice"],
    "race": [".include $ROOT/benches/loads_race.spice",
             ".include $ROOT/build/pex/line_load.spice"],
}


def grades(index, pixels, levels=False):
    """ngspice expressions that are 1 when each flag is right, and the log lines.

    With levels, the log gives every pixel and each flag as 0 or 1 by the
    same thresholds, or x between them.
    """
    want_max, want_min = expected(pixels)
    good_max = f"(max{index} gt high)" if want_max else f"(max{index} lt low)"
    good_min = f"(min{index} gt high)" if want_min else f"(min{index} lt low)"
    if not levels:
        return good_max, good_min, [
            f"echo \"evaluation {index}: centre {pixels[0]:.3f} V, flags $&max{index} $&min{index} V, "
            f"expected {want_max} {want_min}, centre margins $&margin_max ps (max) $&margin_min ps (min)\""]

    report = []
    for flag in ("max", "min"):
        report += [f"set {flag}_level = x",
                   f"if {flag}{index} gt high", f"  set {flag}_level = 1", "end",
                   f"if {flag}{index} lt low", f"  set {flag}_level = 0", "end"]
    neighbours = " ".join(f"{v:.3f}" for v in pixels[1:])
    report.append(f"echo \"evaluation {index}: centre {pixels[0]:.3f} V, neighbours {neighbours} V, "
                  f"flags $max_level $min_level, expected {want_max} {want_min}\"")
    return good_max, good_min, report


def banner(path, description):
    rule = "* " + "-" * 76
    return [rule, f"* {Path(path).name:<14}{description}", rule]


SCHEMATIC_VIEW = [
    "",
    "* schematic view: the centre has no arrival wire, so the neighbours have none",
    ".param arrival_wire=0",
]


# arbiter inputs, timed for the log: a positive margin is a centre that wins
CENTRE = "xfix.xtile.xcentre"


def margins(release):
    after = f"val=$&half rise=1 td={release:.3f}n"
    return [
        "let half = 0.5 * vdd_level",
        f"meas tran margin_max trig v({CENTRE}.centre_first) {after} targ v({CENTRE}.first) {after}",
        f"meas tran margin_min trig v({CENTRE}.last) {after} targ v({CENTRE}.centre_last) {after}",
        "let margin_max = margin_max * 1e12",
        "let margin_min = margin_min * 1e12",
    ]


def write_deck(title, groups, path, step, loads, ramp_first=False, schematic=False, levels=False,
               max_step=MAX_STEP_NS, evaluate=EVALUATE):
    """groups: list of (figure, patterns); one transient a pattern.

    Counts are carried between runs in ngspice variables, because vectors
    belong to the run that made them. alterparam takes one parameter a line.
    """
    patterns = [p for _, group in groups for p in group]
    figures = [name for name, group in groups for _ in group]

    lines = [f"* {title}"] + banner(path, DESCRIPTIONS[Path(path).name])
    lines += ["", "* Generated by benches/make_decks.py, do not edit.", "",
              *INCLUDES[:1], *LOADS[loads], *INCLUDES[1:],
              *(SCHEMATIC_VIEW if schematic else []),
              ".param " + " ".join(f"p{k}=0.7" for k in range(9)),
              ".param start=1 release=5e-09",
              "",
              "* supplies from the operating point, or ramped up with ctrl low when start is 0",
              f"v_supply  supply        0 pwl(0 {{start*vdd}} {RAMP:g}n {{vdd}})",
              f"v_load    load_supply   0 pwl(0 {{start*vdd}} {RAMP:g}n {{vdd}})",
              f"v_driver  driver_supply 0 pwl(0 {{start*vdd}} {RAMP:g}n {{vdd}})",
              "",
              "* one release, ctrl high until the end of the run",
              f"v_ctrl ctrl_source 0 pwl(0 0 {{release}} 0 {{release+{EDGE:g}n}} {{vdd}})",
              "v_test test_source 0 0"]
    lines += [f"v_pixel{k} pixel_source{k} 0 {{p{k}}}" for k in range(9)]
    lines.append("")
    lines += fixture_instance()
    lines += [".control", "set num_threads=1"]
    names = list(dict.fromkeys(figures))
    for name in names:
        lines.append(f"set count_{name} = 0")

    for index, (pixels, name) in enumerate(zip(patterns, figures)):
        ramped = ramp_first and index == 0
        release = RAMP + FIRST_PRECHARGE if ramped else RELEASE
        stop = release + EDGE + evaluate
        read = stop - READ_BEFORE_FALL
        good_max, good_min, report = grades(index, pixels, levels)
        lines.append("")
        lines += [f"alterparam p{k}={v}" for k, v in enumerate(pixels)]
        lines += [
            f"alterparam start={0 if ramped else 1}",
            f"alterparam release={release * 1e-9:.6g}",
            "reset",
            "save v(flag_max) v(flag_min)" + ("" if levels else "".join(
                f" v({CENTRE}.{net})" for net in ("first", "centre_first", "last", "centre_last"))),
            f"tran {step}n {stop:.3f}n 0 {max_step}n",
            "let high = 0.9 * vdd_level",
            "let low = 0.1 * vdd_level",
            f"meas tran max{index} find v(flag_max) at={read:.3f}n",
            f"meas tran min{index} find v(flag_min) at={read:.3f}n",
            *([] if levels else margins(release)),
            f"let count = $count_{name} + 1 - {good_max} + 1 - {good_min}",
            f"set count_{name} = \"$&count\"",
            *report,
        ]
    lines.append("")
    for name in names:
        lines += [f"let {name} = $count_{name}", f"print {name}"]
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args(argv)
    out = Path(args.out)
    write_deck("function bench", [("wrong", function_patterns())], out / "function.sp",
               STEP_NS, "array", ramp_first=True)
    resolution = [("wrong_high", resolution_patterns([1.194, 1.197, 1.200])
                   + competitor_patterns(1.194, 1.197, 1.200) + crowd_patterns(1.194, 1.197, 1.200)),
                  ("wrong_low", resolution_patterns([0.700, 0.702, 0.705])
                   + competitor_patterns(0.700, 0.702, 0.705) + crowd_patterns(0.700, 0.702, 0.705))]
    write_deck("resolution bench", resolution, out / "resolution.sp", STEP_NS, "race",
               max_step=MARGIN_STEP_NS, evaluate=RACE_EVALUATE)
    write_deck("resolution bench", resolution, out / "resolution_schematic.sp", STEP_NS, "array",
               schematic=True, max_step=MARGIN_STEP_NS, evaluate=RACE_EVALUATE)
    write_deck("demo bench", [("wrong", demo_patterns())], out / "demo.sp", STEP_NS, "array",
               schematic=True, levels=True)
    write_deck("step bench",
               [("wrong_high", step_patterns(1.200, 1.190) + competitor_patterns(1.180, 1.190, 1.200)
                 + crowd_patterns(1.180, 1.190, 1.200)),
                ("wrong_low", step_patterns(0.705, 0.700) + competitor_patterns(0.700, 0.705, 0.710)
                 + crowd_patterns(0.700, 0.705, 0.710))],
               out / "step.sp", STEP_NS, "race", max_step=MARGIN_STEP_NS, evaluate=RACE_EVALUATE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
