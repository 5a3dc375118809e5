#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_decks.py   Writes the function, resolution and step decks
# ----------------------------------------------------------------------------
"""Each deck is a sequence of evaluations of the tile in its array fixture.

A pattern holds the nine pixel voltages (centre first, then clockwise from
north). The pixels change when ctrl falls, exactly one setup time before the
next release, and the flags are read 1 ns before ctrl falls again. The
expected flags come from the exact comparison.
"""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Timing (ns)
# ----------------------------------------------------------------------------

RAMP = 100.0            # supply ramp with ctrl low
FIRST_PRECHARGE = 1000.0
SETUP = 1000.0          # pixel setup before release, 20 kohm and nine front ends
EVALUATE = 40.0         # ctrl high
EDGE = 0.1              # source edges
READ_BEFORE_FALL = 1.0
RAMP_STATIC = 10.0      # supply ramp of the static decks
PRECHARGE_NS = 1000.0   # ctrl low from the start, in the static decks, the lines settle after the ramp
DEMO_SETUP = 300.0      # the demonstration's 20 mV margins need less settling
STEP_NS = 0.2           # print step
MAX_STEP_NS = 2.0       # time step cap, crossing times agree within 0.1 ps with a 0.05 ns cap

DESCRIPTIONS = {
    "demo.sp": "Three evaluations of the tile at typical",
    "function.sp": "Flags over the function patterns",
    "resolution.sp": "Flags for 3 mV steps at both range ends",
    "step.sp": "Flags for 10 mV and 5 mV steps",
}

ORTHOGONAL = [1, 3, 5, 7]
DIAGONAL = [2, 4, 6, 8]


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


def demo_patterns():
    """The centre the maximum, the minimum, then neither, 20 mV apart."""
    return function_patterns()[8:11]


def step_patterns(high, low):
    """Centre against all eight neighbours, a step above and below."""
    return [[high] + [low] * 8, [low] + [high] * 8]


def expected(pixels):
    centre, neighbours = pixels[0], pixels[1:]
    return int(centre > max(neighbours)), int(centre < min(neighbours))


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def schedule(count, setup=SETUP, first=FIRST_PRECHARGE):
    """Release and fall times of each evaluation (ns)."""
    times = []
    release = RAMP + first
    for _ in range(count):
        fall = release + EVALUATE
        times.append((release, fall))
        release = fall + setup
    return times


def pwl(points):
    body = " ".join(f"{t:.3f}n {v}" for t, v in points)
    return f"pwl({body})"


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


def grades(index, pixels):
    """ngspice expressions that are 1 when each flag is right, and the log line."""
    want_max, want_min = expected(pixels)
    good_max = f"(max{index} gt high)" if want_max else f"(max{index} lt low)"
    good_min = f"(min{index} gt high)" if want_min else f"(min{index} lt low)"
    echo = (f"echo \"evaluation {index}: centre {pixels[0]:.3f} V, flags $&max{index} $&min{index} V, "
            f"expected {want_max} {want_min}\"")
    return good_max, good_min, echo


def banner(path, description):
    rule = "* " + "-" * 76
    return [rule, f"* {Path(path).name:<14}{description}", rule]


def write_deck(title, groups, path, step, setup=SETUP):
    """groups: list of (figure, patterns); one run through all of them."""
    patterns = [p for _, group in groups for p in group]
    figures = [name for name, group in groups for _ in group]
    times = schedule(len(patterns), setup, setup)
    stop = times[-1][1] + 1.0

    lines = [f"* {title}"] + banner(path, DESCRIPTIONS[Path(path).name]) + [""]
    lines += [
        "* Generated by benches/make_decks.py, do not edit.",
        "",
        *INCLUDES,
        "",
        "* supplies ramp up with ctrl low",
        f"v_supply  supply        0 pwl(0 0 {RAMP}n {{vdd}})",
        f"v_load    load_supply   0 pwl(0 0 {RAMP}n {{vdd}})",
        f"v_driver  driver_supply 0 pwl(0 0 {RAMP}n {{vdd}})",
        "",
    ]

    ctrl = [(0, 0)]
    for release, fall in times:
        ctrl += [(release, 0), (release + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, 0)]
    lines += ["* evaluation clock", f"v_ctrl ctrl_source 0 {pwl(ctrl)}", "v_test test_source 0 0", ""]

    lines.append("* pixels change one setup time before each release")
    for position in range(9):
        points = [(0, patterns[0][position])]
        for index in range(1, len(patterns)):
            change = times[index - 1][1]
            points += [(change, patterns[index - 1][position]),
                       (change + 1.0, patterns[index][position])]
        lines.append(f"v_pixel{position} pixel_source{position} 0 {pwl(points)}")
    lines.append("")
    lines += fixture_instance()
    lines += [
        ".control",
        "set num_threads=1",
        "save v(flag_max) v(flag_min)",
        f"tran {step}n {stop:.3f}n 0 {MAX_STEP_NS}n",
        "let high = 0.9 * vdd_level",
        "let low = 0.1 * vdd_level",
    ]
    for name in dict.fromkeys(figures):
        lines.append(f"let {name} = 0")
    for index, (pixels, name) in enumerate(zip(patterns, figures)):
        read = times[index][1] - READ_BEFORE_FALL
        good_max, good_min, echo = grades(index, pixels)
        lines += [
            f"meas tran max{index} find v(flag_max) at={read:.3f}n",
            f"meas tran min{index} find v(flag_min) at={read:.3f}n",
            f"let {name} = {name} + 1 - {good_max}",
            f"let {name} = {name} + 1 - {good_min}",
            echo,
        ]
    for name in dict.fromkeys(figures):
        lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def write_static_deck(title, groups, path, step):
    """One transient per pattern, pixels held from the start of each run.

    Each run ramps the supplies from zero, because the operating point of
    the latches can fail to converge, precharges until PRECHARGE_NS and
    evaluates for EVALUATE ns. The pixel sources hold from the start, so the
    lines start settled. Counts are carried between runs in ngspice
    variables, because vectors belong to the run that made them. alterparam
    takes one parameter a line.
    """
    lines = [f"* {title}"] + banner(path, DESCRIPTIONS[Path(path).name])
    lines += ["", "* Generated by benches/make_decks.py, do not edit.", "",
             *INCLUDES,
             ".param " + " ".join(f"p{k}=0.7" for k in range(9)),
             "",
             f"v_supply  supply        0 pwl(0 0 {RAMP_STATIC}n {{vdd}})",
             f"v_load    load_supply   0 pwl(0 0 {RAMP_STATIC}n {{vdd}})",
             f"v_driver  driver_supply 0 pwl(0 0 {RAMP_STATIC}n {{vdd}})",
             "",
             f"v_ctrl ctrl_source 0 pwl(0 0 {PRECHARGE_NS}n 0 {PRECHARGE_NS + EDGE}n {{vdd}})",
             "v_test test_source 0 0"]
    lines += [f"v_pixel{k} pixel_source{k} 0 {{p{k}}}" for k in range(9)]
    lines.append("")
    lines += fixture_instance()
    lines += [".control", "set num_threads=1"]
    names = list(dict.fromkeys(name for name, _ in groups))
    for name in names:
        lines.append(f"set count_{name} = 0")
    stop = PRECHARGE_NS + EDGE + EVALUATE
    read = stop - READ_BEFORE_FALL
    index = 0
    for name, patterns in groups:
        for pixels in patterns:
            good_max, good_min, echo = grades(index, pixels)
            lines.append("")
            lines += [f"alterparam p{k}={v}" for k, v in enumerate(pixels)]
            lines += [
                "reset",
                "save v(flag_max) v(flag_min)",
                f"tran {step}n {stop:.3f}n 0 {MAX_STEP_NS}n",
                "let high = 0.9 * vdd_level",
                "let low = 0.1 * vdd_level",
                f"meas tran max{index} find v(flag_max) at={read:.3f}n",
                f"meas tran min{index} find v(flag_min) at={read:.3f}n",
            ]
            lines += [
                f"let count = $count_{name} + 1 - {good_max} + 1 - {good_min}",
                f"set count_{name} = \"$&count\"",
                echo,
            ]
            index += 1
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
               STEP_NS)
    write_deck("resolution bench",
               [("wrong_high", resolution_patterns([1.194, 1.197, 1.200])),
                ("wrong_low", resolution_patterns([0.700, 0.702, 0.705]))],
               out / "resolution.sp", STEP_NS)
    write_deck("demo bench", [("wrong", demo_patterns())], out / "demo.sp", STEP_NS, DEMO_SETUP)
    write_static_deck("step bench",
                      [("wrong_high", step_patterns(1.200, 1.190)),
                       ("wrong_low", step_patterns(0.705, 0.700))],
                      out / "step.sp", STEP_NS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
