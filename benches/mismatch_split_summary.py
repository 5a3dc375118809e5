#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mismatch_split_summary.py   Sigmas of the mismatch split by corner
# ----------------------------------------------------------------------------
"""Print the sigmas of the mismatch split at each corner in ps and mV.

A bench without rows leaves its figures out of spec/values.csv, so the
figures are read from the command.log of every sample folder
(CORNER_sample_N) under the bench's folder.
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mismatch_split import GROUPS  # noqa: E402

DEFAULT = Path("build/signoff/monarc.sim.mismatch_split/spec/mismatch_split")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")

PARTS = ["front", "detector", "decision"]
FIGURES = (["lead_ps_per_mv", "crossing_ns", "cpu_s", "mutex_max_ps", "mutex_min_ps", "arrival_spread_ps"]
           + [f"{part}_{kind}_ps" for kind in ("max", "min") for part in PARTS]
           + [f"branch_{name}_ps" for name in GROUPS + ["all"]])

LABELS = {
    "front": "front ends",
    "detector": "detectors",
    "decision": "front ends and detectors",
    "mutex": "arbiter (mutex leaf)",
    "whole": "whole decision",
    "pixel": "pixel segments",
    "cascode": "cascode",
    "stop": "stop switch",
    "threshold": "threshold pMOS",
    "first_buffer": "first buffer and foot",
    "latch": "latch, clear and reset",
    "buffers": "other buffers",
    "precharge": "precharge pMOS",
    "test": "test nMOS",
    "capacitors": "capacitors",
    "groups": "root sum of the groups",
    "all": "every device",
    "tile": "nine tile arrivals, pooled",
}


class SummaryError(Exception):
    """Sample logs that give no summary."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_figures(text, label):
    """The bench's figures from one sample's log; other lines are information."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match["name"] not in FIGURES:
            continue
        name = match["name"]
        if name in found:
            raise SummaryError(f"{label}: {name} is printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise SummaryError(f"{label}: cannot read {name} = '{match['value']}'") from None
        if not math.isfinite(value):
            raise SummaryError(f"{label}: {name} is {value}")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SummaryError(f"{label}: no {', '.join(missing)}")
    return found


def read_samples(folder):
    """{corner: [figures of each sample]} from the sample folders."""
    samples = {}
    folders = sorted((path for path in Path(folder).iterdir() if SAMPLE.match(path.name)),
                     key=lambda path: int(SAMPLE.match(path.name)["index"])) if Path(folder).is_dir() else []
    if not folders:
        raise SummaryError(f"{folder}: no sample folders")
    for path in folders:
        log = path / "command.log"
        if not log.is_file():
            raise SummaryError(f"{path}: no command.log")
        samples.setdefault(SAMPLE.match(path.name)["corner"], []).append(read_figures(log.read_text(), path.name))
    return samples


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def mean(values):
    return sum(values) / len(values)


def sigma(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise SummaryError(f"a sigma needs two samples or more, not {len(values)}")
    centre = mean(values)
    return math.sqrt(sum((value - centre) ** 2 for value in values) / (len(values) - 1))


def summarise(samples):
    """Rows (section, label, sigma_ps, sigma_mv, mean_ps) and totals of one corner."""
    column = {name: [sample[name] for sample in samples] for name in FIGURES}
    lead = mean(column["lead_ps_per_mv"])
    if not lead > 0:
        raise SummaryError(f"mean lead is {lead:g} ps/mV")
    rows = []

    def row(section, key, sigma_ps, mean_ps):
        rows.append((section, LABELS[key], sigma_ps, sigma_ps / lead, mean_ps))

    for kind, title in (("max", "decision at the maximum"), ("min", "decision at the minimum")):
        for part in PARTS:
            values = column[f"{part}_{kind}_ps"]
            row(title, part, sigma(values), mean(values))
        arbiter = column[f"mutex_{kind}_ps"]
        row(title, "mutex", sigma(arbiter), mean(arbiter))

        # The leaf's mutexes are other instances than the centre's, so their
        # offset adds to the tile's decision as an independent term.
        decision = column[f"decision_{kind}_ps"]
        row(title, "whole", math.hypot(sigma(decision), sigma(arbiter)), mean(decision) - mean(arbiter))

    squares = 0.0
    for group in GROUPS:
        values = column[f"branch_{group}_ps"]
        squares += sigma(values) ** 2
        row("branch by device group", group, sigma(values), mean(values))
    row("branch by device group", "groups", math.sqrt(squares), math.nan)
    row("branch by device group", "all", sigma(column["branch_all_ps"]), mean(column["branch_all_ps"]))
    row("branch by device group", "tile", math.sqrt(mean([value ** 2 for value in column["arrival_spread_ps"]])),
        math.nan)
    totals = {"samples": len(samples), "lead_ps_per_mv": lead, "crossing_ns": mean(column["crossing_ns"]),
              "cpu_s": sum(column["cpu_s"])}
    return rows, totals


def corner_order(corner):
    return (corner != "tt", corner)


def report(samples):
    lines = []
    for corner in sorted(samples, key=corner_order):
        rows, totals = summarise(samples[corner])
        lines += [f"{corner}: {totals['samples']} samples, lead {totals['lead_ps_per_mv']:.3f} ps/mV at 1.2 V, "
                  f"crossing {totals['crossing_ns']:.3f} ns, {totals['cpu_s']:.0f} CPU-seconds", ""]
        section = None
        for title, label, sigma_ps, sigma_mv, mean_ps in rows:
            if title != section:
                section = title
                lines.append(f"  {title:<36} {'sigma ps':>9} {'sigma mV':>9} {'mean ps':>9}")
            shown = "" if math.isnan(mean_ps) else f"{mean_ps:9.2f}"
            lines.append(f"    {label:<34} {sigma_ps:9.2f} {sigma_mv:9.3f} {shown:>9}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, nargs="?", default=DEFAULT)
    arguments = parser.parse_args(argv)
    try:
        print(report(read_samples(arguments.folder)), end="")
    except (OSError, SummaryError) as error:
        print(f"mismatch split summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
