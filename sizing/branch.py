# ----------------------------------------------------------------------------
# branch.py   Front-end netlist reader and candidate pixel devices
# ----------------------------------------------------------------------------

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FRONTEND = ROOT / "cells" / "frontend.spice"

# ----------------------------------------------------------------------------
# Candidate pixel devices (segments, W um, L um)
# ----------------------------------------------------------------------------

CANDIDATES = [
    (1, 0.9, 8.0),
    (2, 0.9, 4.0),
    (4, 0.9, 2.0),
    (8, 0.9, 1.0),
    (3, 0.6, 4.0),
    (4, 1.2, 2.0),
    (6, 1.2, 1.0),
    (2, 1.8, 2.0),
]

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
        if words[0].lower() == ".subckt" and words[1].lower() == name:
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
    return words[0].lower(), positional[:-1], positional[-1], parameters


# ----------------------------------------------------------------------------
# Front end reader
# ----------------------------------------------------------------------------

def read_frontend(path=FRONTEND):
    """Return the pixel stack, node capacitor and threshold inverter sizes in um."""
    body = subckt_lines(path, "frontend")
    ports = body[0].split()[2:]
    pixel = ports[2].lower()
    devices = [instance(line) for line in body[1:] if line[0].lower() == "x"]
    others = [line.split()[0] for line in body[1:] if line[0].lower() not in "x"]

    capacitors = [d for d in devices if d[2] == "cap_cmim"]
    if len(capacitors) != 1:
        raise ValueError(f"{path}: expected one cap_cmim, found {len(capacitors)}")
    node = capacitors[0][1][0]
    cap = capacitors[0][3]

    segments = [d for d in devices if d[2] == "sg13_lv_nmos" and d[1][1] == pixel]
    if not segments:
        raise ValueError(f"{path}: no nMOS gated by {pixel}")
    sizes = {(d[3]["w"], d[3]["l"], d[3].get("m", 1.0)) for d in segments}
    if len(sizes) != 1:
        raise ValueError(f"{path}: pixel segments of unequal size {sorted(sizes)}")
    width, length, multiplier = sizes.pop()

    evaluate = ports[4].lower()
    switches = [d for d in devices if d[2] == "sg13_lv_nmos" and d[1][1] == evaluate]
    if len(switches) != 1:
        raise ValueError(f"{path}: expected one evaluate switch, found {len(switches)}")
    switch = switches[0][3]

    inverter = [d for d in devices if d[1][1] == node and d[1][0] != node]
    nmos = [d for d in inverter if d[2] == "sg13_lv_nmos"]
    pmos = [d for d in inverter if d[2] == "sg13_lv_pmos"]
    if len(nmos) != 1 or len(pmos) != 1:
        raise ValueError(f"{path}: expected one threshold inverter on {node}")

    # other devices in the discharge path (a source resistor, say) are listed
    # so the report can say they were not modelled
    resistors = [d[0] for d in devices if d[2].startswith("rp")]
    return {
        "segments": len(segments),
        "width": microns(width * multiplier),
        "length": microns(length),
        "switch_width": microns(switch["w"] * switch.get("m", 1.0)),
        "switch_length": microns(switch["l"]),
        "cap_width": microns(cap["w"]),
        "cap_length": microns(cap["l"]),
        "inverter_wn": microns(nmos[0][3]["w"] * nmos[0][3].get("m", 1.0)),
        "inverter_ln": microns(nmos[0][3]["l"]),
        "inverter_wp": microns(pmos[0][3]["w"] * pmos[0][3].get("m", 1.0)),
        "inverter_lp": microns(pmos[0][3]["l"]),
        "unmodelled": resistors + others,
    }
