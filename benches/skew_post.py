#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# skew_post.py   Tree spread and replica bias from skew crossings
# ----------------------------------------------------------------------------
"""Figures of the skew testbench.

The deck writes skew_times.txt, one row per event with the VDD/2 crossing of
every arrival net and detector output in ps from the event start, then the
10 to 90 % rise time of each detector output. An event in which one neighbour
leads every other by more than LEAD_PS times that position's single-input
path through the OR tree, and one in which a neighbour trails every other by
more than LEAD_PS times its path through the AND tree. Every other event is
predicted from those single-input delays, and the spread is the largest
distance, either way, between a detector output and its prediction. The bias
is signed so that a positive value favours flagging the centre. The edge
mismatch of a detector is the largest difference between the rise time of its
tree output in any event and that of its replica output in any event.
"""

import math
import os
import sys

NEIGHBOURS = [f"a{position}" for position in range(1, 9)]
OUTPUTS = ["first", "centre_first", "last", "centre_last"]
EDGES = [f"edge_{output}" for output in OUTPUTS]
COLUMNS = ["event", "a0"] + NEIGHBOURS + OUTPUTS + EDGES
LEAD_PS = 200.0


def read_times(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: expected {len(COLUMNS)} fields")
        values = [float(field) for field in fields]
        if any(not math.isfinite(value) or value < 0 for value in values):
            raise ValueError(f"{path}:{number}: missing or out-of-event crossing")
        rows.append(dict(zip(COLUMNS, values)))
    if not rows:
        raise ValueError(f"{path}: no events")
    return rows


def arrivals(row):
    return {position: row[f"a{position}"] for position in range(1, 9)}


def leader(row):
    """Position that leads every other neighbour by LEAD_PS, or None."""
    times = arrivals(row)
    order = sorted(times, key=times.get)
    return order[0] if times[order[1]] - times[order[0]] > LEAD_PS else None


def trailer(row):
    """Position that trails every other neighbour by LEAD_PS, or None."""
    times = arrivals(row)
    order = sorted(times, key=times.get)
    return order[-1] if times[order[-1]] - times[order[-2]] > LEAD_PS else None


def single_delays(rows, pick, output):
    found = {}
    for row in rows:
        position = pick(row)
        if position is not None:
            found.setdefault(position, []).append(row[output] - row[f"a{position}"])
    missing = [position for position in range(1, 9) if position not in found]
    if missing:
        raise ValueError(f"{output}: no single-input event for positions {missing}")
    return {position: sum(delays) / len(delays) for position, delays in found.items()}


def spread(rows, pick, output, singles, earliest):
    worst = None
    for row in rows:
        if pick(row) is not None:
            continue
        times = arrivals(row)
        predictions = [times[position] + singles[position] for position in times]
        predicted = min(predictions) if earliest else max(predictions)
        distance = abs(row[output] - predicted)
        worst = distance if worst is None else max(worst, distance)
    if worst is None:
        raise ValueError(f"{output}: no event with several inputs together")
    return worst


def edge_mismatch(rows, tree, replica):
    trees = [row[f"edge_{tree}"] for row in rows]
    replicas = [row[f"edge_{replica}"] for row in rows]
    return max(max(trees) - min(replicas), max(replicas) - min(trees))


def figures(rows):
    first_singles = single_delays(rows, leader, "first")
    last_singles = single_delays(rows, trailer, "last")
    first_replica = [row["centre_first"] - row["a0"] for row in rows]
    last_replica = [row["centre_last"] - row["a0"] for row in rows]

    first_spread = spread(rows, leader, "first", first_singles, earliest=True)
    last_spread = spread(rows, trailer, "last", last_singles, earliest=False)
    first_bias = min(first_singles.values()) - max(first_replica)
    last_bias = min(last_replica) - max(last_singles.values())

    return {
        "first_spread_ps": first_spread,
        "first_bias_ps": first_bias,
        "first_margin_ps": first_bias - first_spread,
        "last_spread_ps": last_spread,
        "last_bias_ps": last_bias,
        "last_margin_ps": last_bias - last_spread,
        "first_edge_mismatch_ps": edge_mismatch(rows, "first", "centre_first"),
        "last_edge_mismatch_ps": edge_mismatch(rows, "last", "centre_last"),
    }, first_singles, last_singles


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "skew_times.txt")
    rows = read_times(path)
    results, first_singles, last_singles = figures(rows)

    print("single-input OR path (ps):",
          " ".join(f"{position}:{delay:.2f}" for position, delay in sorted(first_singles.items())))
    print("single-input AND path (ps):",
          " ".join(f"{position}:{delay:.2f}" for position, delay in sorted(last_singles.items())))
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
