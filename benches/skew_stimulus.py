#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# skew_stimulus.py   Arrival patterns for the skew testbench
# ----------------------------------------------------------------------------
"""Print the PWL sources of benches/skew.sp.

Every event lasts one period. The centre rises first, then one group of
neighbours rises at EARLY_PS and the rest at LATE_PS, each input with its own
offset. A group that leads the rest by more than the spacings times the OR
tree, and a group that trails it times the AND tree. Event 0 only settles the
floating stack nodes and is not measured.
"""

import itertools

PERIOD_PS = 4500
CENTRE_PS = 100
EARLY_PS = 400
LATE_PS = 800
FALL_PS = 1500
EDGE_PS = 50

POSITIONS = range(1, 9)
PAIRS = [(1, 2), (3, 4), (5, 6), (7, 8), (1, 4), (2, 3), (1, 5), (2, 7), (4, 8), (3, 6)]
SPACED_PAIRS = [(1, 2), (1, 5)]
QUADS = [(1, 2, 3, 4), (1, 2, 5, 6), (1, 3, 6, 8)]
SPACED_QUADS = [(1, 2, 5, 6)]
SPACINGS_PS = [5, 10, 20, 50]


def spaced(positions, spacing):
    return [(position, index * spacing) for index, position in enumerate(positions)]


def both_ways(group):
    """The group ahead of the rest, then behind it."""
    inside = {position for position, _ in group}
    rest = [(position, 0) for position in POSITIONS if position not in inside]
    return [(group, rest), (rest, group)]


def events():
    every = list(POSITIONS)
    schedule = [(spaced(every, 0), [])]

    for position in POSITIONS:
        schedule += both_ways([(position, 0)])
    for pair in PAIRS:
        schedule += both_ways(spaced(pair, 0))
    for pair, spacing in itertools.product(SPACED_PAIRS, SPACINGS_PS):
        schedule += both_ways(spaced(pair, spacing))
    for quad in QUADS:
        schedule += both_ways(spaced(quad, 0))
    for quad, spacing in itertools.product(SPACED_QUADS, (10, 50)):
        schedule += both_ways(spaced(quad, spacing))

    for spacing in (0, 10, 50):
        schedule.append((spaced(every, spacing), []))
    schedule.append((spaced(every[::-1], 20), []))
    return schedule


def rise_times(schedule):
    rises = {position: [] for position in range(9)}
    for index, (early, late) in enumerate(schedule):
        start = index * PERIOD_PS
        rises[0].append(start + CENTRE_PS)
        for position, offset in early:
            rises[position].append(start + EARLY_PS + offset)
        for position, offset in late:
            rises[position].append(start + LATE_PS + offset)
    return rises


def source_block(schedule):
    lines = [f".csparam skew_events = {len(schedule)}",
             f".csparam skew_period = {PERIOD_PS}e-12", ""]
    for position, rises in rise_times(schedule).items():
        if len(rises) != len(schedule):
            raise ValueError(f"input {position} does not rise once per event")
        lines.append(f"vdrive{position} drive{position} 0 pwl(0 0")
        for index, rise in enumerate(rises):
            fall = index * PERIOD_PS + FALL_PS
            lines.append(f"+ {rise}p 0 {rise + EDGE_PS}p {{vdd}} {fall}p {{vdd}} {fall + EDGE_PS}p 0")
        lines.append("+ )")
    return "\n".join(lines)


if __name__ == "__main__":
    print(source_block(events()))
