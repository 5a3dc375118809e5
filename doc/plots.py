#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from recorded runs
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
IMAGE = ROOT / "tests" / "cases" / "test_image.txt"

sys.path.insert(0, str(ROOT / "model"))
import score  # noqa: E402
CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}

BRANCH = re.compile(r"^branch (\d+\.\d+) V: ([0-9.]+) ns from ctrl to arrival")
AGREEMENT = re.compile(r"^agreement (\d+\.\d+) V: model ([0-9.]+) ns, transistors ([0-9.]+) ns")
PARAMETER = re.compile(r"^parameter (\w+) (\S+)")


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_agreement(log):
    """Fitted points, checked points and the front-end parameters of one corner."""
    if not log.is_file():
        raise PlotError(f"{log}: no agreement log")
    fitted, checked, parameters = [], [], {}
    for line in log.read_text().splitlines():
        if match := BRANCH.match(line):
            fitted.append((float(match[1]), float(match[2])))
        elif match := AGREEMENT.match(line):
            checked.append((float(match[1]), float(match[3])))
        elif match := PARAMETER.match(line):
            parameters[match[1]] = float(match[2])
    missing = {"t0_ns", "k_ns", "vt_v", "slope_v"} - set(parameters)
    if not fitted or not checked or missing:
        raise PlotError(f"{log}: points or parameters missing")
    return fitted, checked, parameters


def crossing_ns(volts, p):
    softplus = math.log1p(math.exp((volts - p["vt_v"]) / p["slope_v"]))
    return p["t0_ns"] + p["k_ns"] / softplus ** 2


def read_offsets(folder):
    """Flip points of each offset sample with a figure, by row and corner.

    A sample whose flip lies beyond the bench's window ends without one and
    is left out.
    """
    if not folder.is_dir():
        raise PlotError(f"{folder}: no offset runs of a sign-off")
    offsets = {}
    for log in sorted(folder.glob("*_sample_*/command.log")):
        corner = log.parent.name.split("_sample_")[0]
        text = log.read_text()
        for row, name in (("offset_max", "max_mv"), ("offset_min", "min_mv")):
            if match := re.search(rf"^{name} = (\S+)$", text, re.MULTILINE):
                offsets.setdefault((row, corner), []).append(float(match[1]))
    if not offsets:
        raise PlotError(f"{folder}: no offset samples")
    return offsets


def read_score(table):
    if not table.is_file():
        raise PlotError(f"{table}: no score table")
    with open(table) as handle:
        rows = list(csv.DictReader(handle, delimiter=" "))
    if not rows:
        raise PlotError(f"{table}: empty score table")
    return rows


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_discharge(folder, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        fitted, checked, parameters = read_agreement(folder / corner / "command.log")
        volts = [0.7 + 0.005 * i for i in range(101)]
        axes.plot(volts, [crossing_ns(v, parameters) for v in volts], color=COLOURS[corner],
                  label=f"{corner}, model")
        axes.plot(*zip(*fitted), "o", color=COLOURS[corner], markersize=4)
        axes.plot(*zip(*checked), "x", color=COLOURS[corner], markersize=6)
    axes.set_xlabel("pixel voltage (V)")
    axes.set_ylabel("ctrl to arrival (ns)")
    axes.set_title("Branch crossing time: fitted points (o), checked points (x)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_offsets(folder, out):
    offsets = read_offsets(folder)
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.5), sharey=True)
    for axes, row in zip(panels, ("offset_max", "offset_min")):
        for corner in ("tt", "slow"):
            samples = offsets.get((row, corner), [])
            if samples:
                axes.hist(samples, bins=[-25 + 2.5 * i for i in range(21)], alpha=0.5,
                          color=COLOURS[corner], label=f"{corner} ({len(samples)} samples)")
        axes.set_title(row)
        axes.set_xlabel("flip point less 1.2 V (mV)")
        axes.legend(fontsize=8)
    panels[0].set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def plot_hits(table, out):
    rows = read_score(table)
    size = max(int(r["row"]) for r in rows) + 2
    figure, axes = plt.subplots(figsize=(6, 6.6))
    axes.imshow(score.read_image(IMAGE), cmap="gray", vmin=0.7, vmax=1.2, alpha=0.5)
    groups = {
        "maximum flagged": ("o", "tab:red", lambda r: r["true_max"] == "1" and r["flag_max"] == "1"),
        "maximum missed": ("x", "tab:red", lambda r: r["true_max"] == "1" and r["flag_max"] == "0"),
        "minimum flagged": ("o", "tab:blue", lambda r: r["true_min"] == "1" and r["flag_min"] == "1"),
        "minimum missed": ("x", "tab:blue", lambda r: r["true_min"] == "1" and r["flag_min"] == "0"),
        "flag within 10 mV of the extremum": (
            ".", "black",
            lambda r: (r["true_max"] == "0" and r["flag_max"] == "1")
            or (r["true_min"] == "0" and r["flag_min"] == "1")),
    }
    for label, (marker, colour, chosen) in groups.items():
        points = [(int(r["col"]), int(r["row"])) for r in rows if chosen(r)]
        if points:
            axes.plot(*zip(*points), marker, color=colour, markersize=4, linestyle="none",
                      label=f"{label} ({len(points)})", fillstyle="none" if marker == "o" else "full")
    axes.set_xlim(0, size - 1)
    axes.set_ylim(size - 1, 0)
    axes.set_aspect("equal")
    axes.set_title("Model flags on the test image, typical")
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.06), ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet plots")
    parser.add_argument("--agreement", type=Path,
                        default=ROOT / "build/signoff/monarc.sim.agreement/spec/agreement")
    parser.add_argument("--score", type=Path,
                        default=ROOT / "build/signoff/monarc.sim.model/spec/model/tt/score/score.txt")
    parser.add_argument("--offset", type=Path, default=ROOT / "build/signoff/monarc/spec/offset",
                        help="the offset runs of a whole signoff run")
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args()

    try:
        plot_discharge(args.agreement, args.out / "discharge_time.png")
        plot_hits(args.score, args.out / "hit_map.png")
        plot_offsets(args.offset, args.out / "offset_histogram.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
