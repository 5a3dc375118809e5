# ----------------------------------------------------------------------------
# branch.py   Front-end netlist reader and candidate pixel devices
# ----------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FRONTEND = ROOT / "cells" / "frontend.spice"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# ----------------------------------------------------------------------------
# Candidate pixel devices (segments, W um, L um)
# ----------------------------------------------------------------------------

CANDIDATES = [
    (4, 0.8, 2.7),
    (8, 0.8, 1.35),
    (6, 0.6, 2.4),
    (6, 1.2, 1.2),
    (4, 1.2, 1.8),
    (3, 1.6, 1.8),
    (8, 1.0, 1.8),
]

def stack_key(stack, design):
    """Table key of a pixel geometry under the design's own cascode (and stop switch, if any)."""
    cascode, stop = design["cascode"], design["stop"]
    key = f"{stack[0]}x{stack[1]:g}x{stack[2]:g}+{cascode['width']:g}/{cascode['length']:g}"
    if stop:
        key += f"+{stop['width']:g}/{stop['length']:g}/{stop['fingers']}"
    return key


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    scale = 1e6 if match.group(2) == "meg" else SUFFIX.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def microns(metres):
    return round(metres * 1e6, 4)


def subckt_lines(path, name):
    """Logical lines of one subcircuit, continuations joined, comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    inside, body = False, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            body.append(line)
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise ValueError(f"{path}: no complete subcircuit {name}")


def instance(line):
    """Split an x-line into name, nodes, model and parameters."""
    words = line.split()
    parameters = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = number(value)
        else:
            positional.append(word.lower())
    if len(positional) < 2:
        raise ValueError(f"cannot read the instance '{line}'")
    return words[0].lower(), positional[:-1], positional[-1], parameters


# ----------------------------------------------------------------------------
# Front end reader
# ----------------------------------------------------------------------------

def only(devices, what, path):
    if len(devices) != 1:
        names = ", ".join(d[0] for d in devices) or "none"
        raise ValueError(f"{path}: expected one {what}, found {names}")
    return devices[0]


def size(device):
    """W (all fingers and copies), L and finger count in um."""
    parameters = device[3]
    if "w" not in parameters or "l" not in parameters:
        raise ValueError(f"{device[0]}: no w or l")
    return {"width": microns(parameters["w"] * parameters.get("m", 1.0)),
            "length": microns(parameters["l"]),
            "fingers": int(parameters.get("ng", 1))}


def read_frontend(path=FRONTEND):
    """Sizes in um and the nets of the pixel branch and threshold stage."""
    body = subckt_lines(path, "frontend")
    ports = [word.lower() for word in body[0].split()[2:]]
    if len(ports) != 7:
        raise ValueError(f"{path}: frontend has {len(ports)} ports, not 7")
    vdd, vss, pixel, _, evaluate = ports[:5]
    devices = [instance(line) for line in body[1:] if line[0].lower() == "x"]
    wires = [line.split() for line in body[1:] if line[0].lower() == "c"]
    others = [line.split()[0] for line in body[1:] if line[0].lower() not in "xc"]
    mos = [d for d in devices if d[2] in (NMOS, PMOS)]
    if any(len(d[1]) != 4 for d in mos):
        raise ValueError(f"{path}: a MOS instance without four nodes")

    # capacitors: one on the pixel input, one on the node
    capacitors = [d for d in devices if d[2] == "cap_cmim"]
    pixel_cap = only([d for d in capacitors if d[1][0] == pixel], f"cap_cmim on {pixel}", path)
    node_cap = only([d for d in capacitors if d[1][0] != pixel], "node cap_cmim", path)
    node = node_cap[1][0]

    # cascode on the node, over the pixel chain or over a series stop switch
    segments = [d for d in mos if d[2] == NMOS and d[1][1] == pixel]
    cascode = only([d for d in mos if d[2] == NMOS and d[1][0] == node and d[1][2] != vss],
                   f"nMOS from {node} to the pixel chain", path)
    if cascode[1][1] in (pixel, node):
        raise ValueError(f"{path}: cascode {cascode[0]} is gated by {cascode[1][1]}")
    stop = None
    drain = cascode[1][2]
    if not any(d[1][0] == drain for d in segments):
        stop = only([d for d in mos if d[2] == NMOS and d[1][0] == drain],
                    f"stop switch under {cascode[0]}", path)
        if stop[1][1] in (pixel, evaluate, node):
            raise ValueError(f"{path}: stop switch {stop[0]} is gated by {stop[1][1]}")
        drain = stop[1][2]

    # pixel segments, a chain from the drain to vss
    chain, net = [], drain
    while net != vss:
        step = [d for d in segments if d[1][0] == net]
        if len(step) != 1:
            raise ValueError(f"{path}: pixel segments do not form one chain from {drain} to {vss}")
        chain.append(step[0])
        net = step[0][1][2]
    if len(chain) != len(segments):
        raise ValueError(f"{path}: {len(segments) - len(chain)} pixel nMOS off the chain")
    sizes = {tuple(size(d).values()) for d in chain}
    if len(sizes) != 1:
        raise ValueError(f"{path}: pixel segments of unequal size {sorted(sizes)}")
    segment = size(chain[0])

    # threshold stage: one pMOS on the node, nothing else gated by it
    gated = [d for d in mos if d[1][1] == node]
    if any(d[2] != PMOS for d in gated):
        raise ValueError(f"{path}: an nMOS gated by {node}, the threshold stage is not a lone pMOS")
    trip = only(gated, f"pMOS gated by {node}", path)
    if trip[1][2] != vdd:
        raise ValueError(f"{path}: threshold pMOS {trip[0]} has its source off {vdd}")
    sense = trip[1][0]

    return {
        "nets": {"vdd": vdd, "vss": vss, "node": node, "drain": drain, "sense": sense},
        "segments": len(chain),
        "width": segment["width"],
        "length": segment["length"],
        "node_cap": size(node_cap),
        "pixel_cap": size(pixel_cap),
        "cascode": size(cascode),
        "stop": size(stop) if stop else None,
        "trip": size(trip),
        "sense_devices": [d for d in mos if sense in d[1]],
        "sense_wire_f": sum(number(w[3]) for w in wires if sense in (w[1].lower(), w[2].lower())),
        "unmodelled": others,
    }
