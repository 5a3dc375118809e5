#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Sequencer logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "test_sequencer.sv"
MODEL = ROOT / "model" / "monarc_model.sv"
BENCH = ROOT / "benches" / "logic_bench.sv"
RESET = ROOT / "benches" / "logic_reset.sv"

# lines echoed from the logs
REPORTED = ("FAILED", "UNKNOWN", "logic_bench:", "logic_reset:")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Judged lines
# ----------------------------------------------------------------------------

def judged(text, name):
    """The one "name = N" line of a log, N a count."""
    exact = re.compile(rf"{re.escape(name)} = (\d+)")
    counts = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.split(" ", 1)[0] != name:
            continue
        match = exact.fullmatch(line)
        if not match:
            raise BenchError(f"unparsed line: {line!r}")
        counts.append(int(match[1]))
    if len(counts) != 1:
        raise BenchError(f"expected one {name} line, found {len(counts)}")
    return counts[0]


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

# The sequencer has no timescale of its own, so it goes last and takes the
# bench's.
def simulate(folder, top, sources):
    folder = Path(folder)
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")

    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            cwd=folder)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {top}:\n{result.stdout}{result.stderr}")
    return result.stdout


def run(folder, sequencer=SEQUENCER, bench=BENCH, reset=RESET, model=MODEL):
    """Figures and the reported lines of both simulations."""
    bench_log = simulate(folder, "logic_bench", [model, bench, sequencer])
    reset_log = simulate(folder, "logic_reset", [reset, sequencer])
    figures = {
        "failures": judged(bench_log, "failures"),
        "reset_unknowns": judged(reset_log, "reset_unknowns"),
    }
    lines = [line.strip() for line in (bench_log + reset_log).splitlines()
             if line.strip().startswith(REPORTED)]
    return figures, lines


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer logic bench and reset test")
    parser.add_argument("--sequencer", type=Path, default=SEQUENCER,
                        help="sequencer RTL (default rtl/test_sequencer.sv)")
    parser.add_argument("--work", type=Path, default=None,
                        help="run folder (default $SIGNOFF_DIR, else a temporary one)")
    arguments = parser.parse_args(argv)

    work = arguments.work or os.environ.get("SIGNOFF_DIR")
    scratch = None
    if not work:
        scratch = tempfile.TemporaryDirectory(prefix="logic_")
        work = scratch.name
    Path(work).mkdir(parents=True, exist_ok=True)

    try:
        figures, lines = run(work, sequencer=arguments.sequencer)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    finally:
        if scratch is not None:
            scratch.cleanup()

    for line in lines:
        print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: Icarus took {usage.ru_utime + usage.ru_stime:.2f} CPU-seconds")
    print(f"failures = {figures['failures']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
