#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# line_load.py   Cut-down pixel line load from a front end
# ----------------------------------------------------------------------------
"""Write the part of a front end netlist that a pixel line sees in one race.

In a bench of one race each line's eight loads fire with the tile's own
front end on that line, so up to its arrival only their pixel devices,
cascode, node and capacitors reach the line. The cut keeps every MOS whose
gate is the pixel or the node, every MOS on the discharge path, the
threshold pMOS with its floating sense net and clear device, and the
capacitors on those nets. Buffer nets that a kept device still touches are
tied to the level they hold before the arrival. Wiring capacitance to a
dropped net goes to its tie, else to vss.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from wire_loads import NetlistError, logical_lines  # noqa: E402

NAME = "line_load"
PORTS = ["vdd", "vss", "pixel", "precharge_n", "evaluate", "force", "arrival"]
GATES = {"pixel", "node"}
CHAIN = {"node", "drain", "s1", "s2", "s3", "s4", "s5", "sense", "precharge"}
CAPACITOR_NETS = {"pixel", "node"}

# levels held from release to the arrival
TIES = {
    "enable": "evaluate",   # cascode gate follows evaluate until the branch fires
    "sharp": "vdd",         # latch pull-up off
}

MOS = re.compile(r"sg13_lv_[np]mos", re.IGNORECASE)
MIM = re.compile(r"\bcap_cmim\b", re.IGNORECASE)
MULTIPLIER = re.compile(r"\bm\s*=", re.IGNORECASE)


class LoadError(Exception):
    """A netlist that gives no line load."""


def parse(text):
    """Ports, devices (name, nets, rest) and capacitors of the one subcircuit."""
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise LoadError(str(error)) from None
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise LoadError(f"expected one .subckt, found {len(subckts)}")
    ports = [word for word in subckts[0].split()[2:] if "=" not in word and word.lower() != "params:"]
    inside = False
    mos, mims, wires = [], [], []
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside or lower.startswith("."):
            continue
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x" and MOS.search(line):
            if len(words) < 6:
                raise LoadError(f"MOS line too short: {line}")
            mos.append((words[0], words[1:5], words[5:]))
        elif kind == "x" and MIM.search(line):
            if len(words) < 4:
                raise LoadError(f"capacitor line too short: {line}")
            mims.append((words[0], words[1:3], words[3:]))
        elif kind == "c":
            if len(words) < 4:
                raise LoadError(f"capacitor line too short: {line}")
            wires.append((words[0], words[1:3], words[3:]))
        else:
            raise LoadError(f"unexpected element: {line}")
    return ports, mos, mims, wires


def cut(text):
    """Netlist text of the line load and the count of MOS kept."""
    ports, mos, mims, wires = parse(text)
    if ports != PORTS:
        raise LoadError(f"ports {' '.join(ports)} are not the front end's {' '.join(PORTS)}")

    kept = []
    for name, (drain, gate, source, bulk), rest in mos:
        if gate in GATES or drain in CHAIN or source in CHAIN:
            kept.append((name, [drain, gate, source, bulk], rest))
    if not any(nets[1] == "pixel" for _, nets, _ in kept):
        raise LoadError("no pixel device found")
    known = set(PORTS) | CHAIN

    def tie(net, strict):
        if net in known:
            return net
        if net in TIES:
            return TIES[net]
        if strict:
            raise LoadError(f"kept device reaches net '{net}', which has no tie")
        return "vss"

    lines = [f".subckt {NAME} {' '.join(PORTS)}"]
    for name, nets, rest in kept:
        lines.append(" ".join([name] + [tie(net, True) for net in nets] + rest))
    for name, nets, rest in mims:
        if nets[0] in CAPACITOR_NETS or nets[1] in CAPACITOR_NETS:
            words = [name] + [tie(net, True) for net in nets] + rest
            if not MULTIPLIER.search(" ".join(rest)):
                words.append("m=1")
            lines.append(" ".join(words))
    for name, nets, rest in wires:
        if not known & set(nets):
            continue
        first, second = (tie(net, False) for net in nets)
        if first != second:
            lines.append(" ".join([name, first, second] + rest))
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n", len(kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text, count = cut(arguments.source.read_text())
    except (OSError, LoadError) as error:
        print(f"line_load: {arguments.source}: {error}", file=sys.stderr)
        return 1
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* Generated by benches/line_load.py from {arguments.source}, do not edit.\n"
    arguments.target.write_text(header + text)
    print(f"{arguments.target}: {count} MOS kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
