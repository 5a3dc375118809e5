#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wire_loads.py   Drawn cell schematics with estimated wire loads
# ----------------------------------------------------------------------------
"""Write a drawn cell's schematic with its estimated wire loads added.

Every internal net gets 2 fF and the listed output ports their own load,
all scaled by wire_estimate, which a deck can set to 0.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PARAMETER = "wire_estimate"
RAILS = {"vdd", "vss", "0", "gnd"}
INTERNAL_FF = 2

# output ports of each drawn cell, fF
PORT_LOADS = {
    "frontend": {"arrival": 5},
    "first_arrival": {"first": 2, "centre_first": 2},
    "last_arrival": {"last": 2, "centre_last": 2},
    "mutex": {"grant_a": 5, "grant_b": 5},
}

# nodes of the primitive elements, by first letter
PRIMITIVE_NODES = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2}

RULE = "* " + "-" * 76


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines without comments, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(tokens):
    name = tokens[0].lower()
    kind = name[0]
    if kind == "x":
        positional = []
        for token in tokens[1:]:
            if "=" in token or token.lower() == "params:":
                break
            positional.append(token)
        if len(positional) < 2:
            raise NetlistError(f"instance {tokens[0]} has no nodes")
        return positional[:-1]
    if kind in PRIMITIVE_NODES:
        count = PRIMITIVE_NODES[kind]
        if len(tokens) < count + 2:
            raise NetlistError(f"element {tokens[0]} has too few nodes")
        return tokens[1:1 + count]
    raise NetlistError(f"element {tokens[0]} is of no known kind")


def read_subcircuit(text):
    """Name, ports and internal nets (in order of appearance) of the one .subckt."""
    lines = logical_lines(text)
    starts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise NetlistError(f"expected exactly one .subckt, found {len(starts)}")

    name, ports, nets = None, [], []
    inside = False
    ended = False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 3:
                raise NetlistError(".subckt line without a name and ports")
            name = tokens[1].lower()
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token.lower())
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside, ended = False, True
        elif inside:
            if keyword.startswith("."):
                raise NetlistError(f"unexpected {tokens[0]} inside the subcircuit")
            for node in element_nodes(tokens):
                node = node.lower()
                if node not in ports and node not in RAILS and node not in nets:
                    nets.append(node)
    if not ended:
        raise NetlistError(".subckt without .ends")
    return name, ports, nets


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

def wire_loads(cell, text):
    """List of (net, fF): every internal net, then the cell's output ports."""
    if cell not in PORT_LOADS:
        raise NetlistError(f"unknown cell {cell}, known: {', '.join(PORT_LOADS)}")
    name, ports, nets = read_subcircuit(text)
    if name != cell:
        raise NetlistError(f"the subcircuit is {name}, not {cell}")
    loads = [(net, INTERNAL_FF) for net in nets]
    for port, value in PORT_LOADS[cell].items():
        if port not in ports:
            raise NetlistError(f"{cell} has no port {port}")
        loads.append((port, value))
    return loads


def capacitor_lines(loads):
    names = [f"c_wire_{net}" for net, _ in loads]
    name_width = max(len(name) for name in names) + 2
    net_width = max(len(net) for net, _ in loads) + 2
    return [f"{name:<{name_width}}{net:<{net_width}}vss  {{{PARAMETER}*{value}f}}"
            for name, (net, value) in zip(names, loads)]


def wired_text(cell, text, source):
    loads = wire_loads(cell, text)
    out = [f"* Generated by benches/wire_loads.py from {source}, do not edit."]
    added_param = False
    for line in text.splitlines():
        keyword = line.strip().lower()
        if keyword.startswith(".subckt") and not added_param:
            out += [f".param {PARAMETER}=1", ""]
            added_param = True
        if keyword.startswith(".ends"):
            out += [RULE, "* Estimated wire loads", RULE, "", *capacitor_lines(loads), ""]
        out.append(line)
    return "\n".join(out) + "\n", loads


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", help="drawn cells: " + " ".join(PORT_LOADS))
    parser.add_argument("--source", default=str(ROOT / "cells"), help="folder of CELL.spice")
    parser.add_argument("--out", default=str(ROOT / "build" / "wired"))
    args = parser.parse_args(argv)

    source, out = Path(args.source), Path(args.out)
    try:
        for cell in args.cells:
            path = source / f"{cell}.spice"
            if cell not in PORT_LOADS:
                raise NetlistError(f"unknown cell {cell}, known: {', '.join(PORT_LOADS)}")
            if not path.is_file():
                raise NetlistError(f"{path}: no such file")
            try:
                shown = path.resolve().relative_to(ROOT)
            except ValueError:
                shown = path
            text, loads = wired_text(cell, path.read_text(), shown)
            out.mkdir(parents=True, exist_ok=True)
            (out / f"{cell}.spice").write_text(text)
            total = sum(value for _, value in loads)
            print(f"{cell}: {len(loads)} wire loads, {total} fF, in {out / (cell + '.spice')}")
    except NetlistError as error:
        print(f"wire_loads.py: {cell}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
