#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# centre.py   Layout of the MONARC centre cell and its leaves
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PCELL_SCRIPT = ROOT / "layout" / "pcell.py"

# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "activ":     1,
    "gatpoly":   5,
    "cont":      6,
    "metal1":    8,
    "metal2":    10,
    "via1":      19,
    "via2":      29,
    "metal3":    30,
    "nwell":     31,
    "via3":      49,
    "metal4":    50,
    "via4":      66,
    "metal5":    67,
    "topvia1":   125,
    "topmetal1": 126,
}
DRAWING = 0
PIN     = 2
LABEL   = 25

CONT          = 0.16    # Cnt.a
VIA           = 0.19    # V1.a, V2.a
POLY_PAD      = 0.30    # Cnt.d, 0.07 around the contact
VIA_PAD       = 0.30    # V1.c1 and M2.c1, 0.05 past each via end
LONE_PAD      = 0.40    # M2.d and M3.d, 0.144 um2 for a pad on its own
STRIP_PAD     = (0.28, 0.36)    # M1.d, 0.09 um2 on a 0.3 um finger
WIRE          = 0.26    # tracks and columns, above M1.a and M2.a
TRACK_END     = 0.20    # past the last via on a track
TRACK_GAP     = 0.30    # between two tracks in line
BAR           = 0.26    # diffusion bar between neighbours
M1_SPACE      = 0.18    # M1.b
M2_SPACE      = 0.21    # M2.b
PITCH         = 0.52    # WIRE, then M2.b between two via pads
GATE_OVERHANG = 0.18    # Gat.c, drawn by the PCell
SLOT_MARGIN   = 0.04
RAIL          = 0.78    # the p tap PCell's own height
TAP_ACTIV     = 0.36
TAP_PITCH     = 0.36    # Cnt.a plus Cnt.b
WELL_MARGIN   = 0.41    # NW.c is 0.31 around p+ Activ
TOP_VIA       = 0.42    # TV1.a
TOP_VIA_M5    = 0.10    # TV1.c
TOP_WIRE      = 1.64    # TM1.a and TM1.b, also above TV1.d
M5_SPACE      = 0.21    # M5.b
MIM_MARGIN    = 0.60    # Metal5 past MIM in the cap_cmim PCell
GRID          = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    model:  str
    width:  float
    length: float

    @property
    def kind(self):
        return "pmos" if self.model.endswith("pmos") else "nmos"


SCALE = {"u": 1.0, "n": 1e-3}


def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([un]?)", text.lower())
    if not match:
        raise ValueError(f"cannot read the size {text}")
    return float(match[1]) * SCALE.get(match[2], 1e6)


@dataclass
class Capacitor:
    name:   str
    top:    str
    bottom: str
    width:  float
    length: float


def read_instances(cell_name):
    """(path, words, sizes) of every subcircuit instance in one subcircuit of cells/, in file order."""
    path = ROOT / "cells" / f"{cell_name}.spice"
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)

    instances, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == cell_name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            instances.append((path, [word for word in words if "=" not in word], sizes))
    return instances


def read_devices(cell_name):
    """The transistors of one subcircuit in cells/, in file order.

    A device of ng fingers comes back as ng parallel devices of one finger
    each, named NAME_1 to NAME_ng, which LVS merges again."""
    devices, path = {}, ROOT / "cells" / f"{cell_name}.spice"
    for path, words, sizes in read_instances(cell_name):
        if not words[-1].endswith(("nmos", "pmos")):
            continue
        if float(sizes.get("m", "1")) != 1:
            raise ValueError(f"{path}: {words[0]} has several copies, which the rows do not draw")
        fingers = int(float(sizes.get("ng", "1")))
        width = microns(sizes["w"]) / fingers
        names = [words[0]] if fingers == 1 else [f"{words[0]}_{index}" for index in range(1, fingers + 1)]
        for name in names:
            devices[name] = Device(name, *words[1:5], words[5], round(width, 6), microns(sizes["l"]))
    if not devices:
        raise ValueError(f"{path}: no transistors in subcircuit {cell_name}")
    return devices


def read_capacitors(cell_name):
    """The cap_cmim instances of one subcircuit, top plate first."""
    capacitors = {}
    for path, words, sizes in read_instances(cell_name):
        if words[-1] == "cap_cmim":
            if float(sizes.get("m", "1")) != 1:
                raise ValueError(f"{path}: {words[0]} has several copies, which the layout does not draw")
            capacitors[words[0]] = Capacitor(words[0], words[1], words[2], microns(sizes["w"]), microns(sizes["l"]))
    return capacitors


# ----------------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------------

@dataclass
class Footprint:
    """A generated device cell and where its terminals are, from its origin."""
    cell:    gdstk.Cell
    left:    float          # centre of the left diffusion's Metal1
    right:   float
    strip:   float          # Metal1 strip width
    gate:    tuple          # GatPoly x extent


class Kit:
    """SG13_dev PCells, each generated once per run by its own KLayout call."""

    generated = set()   # files written by this run, shared by every cell's library

    def __init__(self, library, folder):
        self.library = library
        self.folder = folder
        self.footprints = {}

    def generate(self, pcell, parameters, cell_name):
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{cell_name}.gds"
        text = ",".join(f"{key}={value}" for key, value in parameters.items())
        if path not in Kit.generated:
            path.unlink(missing_ok=True)
            environment = dict(os.environ)
            environment["KLAYOUT_PATH"] = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
            run = subprocess.run(["klayout", "-zz", "-r", str(PCELL_SCRIPT), "-rd", f"name={pcell}", "-rd", f"params={text}",
                                  "-rd", f"out={path}"], env=environment, capture_output=True, text=True)
            if run.returncode != 0 or not path.exists():
                raise RuntimeError(f"KLayout did not draw {pcell} {text}:\n{run.stdout}{run.stderr}")
            Kit.generated.add(path)
        source = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == pcell)
        cell = source.copy(cell_name, deep_copy=True)
        self.library.add(cell)
        return cell

    def mos(self, device):
        key = (device.kind, device.width, device.length)
        if key in self.footprints:
            return self.footprints[key]
        name = f"{device.kind}_w{device.width * 1000:.0f}n_l{device.length * 1000:.0f}n"
        cell = self.generate(device.kind, {"w": f"{device.width:g}u", "l": f"{device.length:g}u", "ng": "1"}, name)

        gate = bounds(cell, "gatpoly")
        strips = sorted({tuple(round(v, 4) for v in sum(polygon.bounding_box(), ()))
                         for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (LAYERS["metal1"], DRAWING)})
        contacts = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == LAYERS["cont"]]
        left = [c for c in contacts if c[1][0] <= gate[0]]
        right = [c for c in contacts if c[0][0] >= gate[2]]
        # IHP's PCells silently leave out the contacts of an off-grid narrow finger.
        if len(strips) != 2 or not left or not right:
            raise RuntimeError(f"{name}: the PCell drew {len(strips)} Metal1 strips and {len(left)}+{len(right)} contacts")
        footprint = Footprint(cell, snap((strips[0][0] + strips[0][2]) / 2), snap((strips[1][0] + strips[1][2]) / 2),
                              snap(strips[0][2] - strips[0][0]), (gate[0], gate[2]))
        self.footprints[key] = footprint
        return footprint

    def cmim(self, capacitor):
        key = ("cmim", capacitor.width, capacitor.length)
        if key not in self.footprints:
            name = f"cmim_w{capacitor.width * 1000:.0f}n_l{capacitor.length * 1000:.0f}n"
            self.footprints[key] = self.generate("cmim", {"w": f"{capacitor.width:g}u", "l": f"{capacitor.length:g}u"}, name)
        return self.footprints[key]

    def ptap(self):
        if "ptap1" not in self.footprints:
            self.footprints["ptap1"] = self.generate("ptap1", {"w": f"{RAIL:g}u", "l": f"{RAIL:g}u"}, "ptap1")
        return self.footprints["ptap1"]


def bounds(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (LAYERS[layer], DRAWING)]
    if not boxes:
        raise RuntimeError(f"{cell.name} has nothing on {layer}")
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes), max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def box(cell, layer, x0, y0, x1, y1, datatype=DRAWING):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYERS[layer], datatype=datatype))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, layer, points, width=WIRE):
    """A Manhattan wire through the points, squared off half a width past each end."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire on {layer} from {(x0, y0)} to {(x1, y1)} is not Manhattan")
        box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via_stack(cell, x, y, bottom, top, pad=VIA_PAD):
    """Vias from Metal<bottom> up to Metal<top>, with a pad on every metal between."""
    for level in range(bottom, top):
        square(cell, f"via{level}", x, y, VIA)
    for level in range(bottom, top + 1):
        square(cell, f"metal{level}", x, y, pad if level in (bottom, top) else LONE_PAD)


def poly_contact(cell, x, y):
    square(cell, "gatpoly", x, y, POLY_PAD)
    square(cell, "cont", x, y, CONT)
    square(cell, "metal1", x, y, VIA_PAD)


def ntap(cell, x, y, length):
    """An n+ well tie along a vdd rail, centred at height y.

    It is drawn rather than taken from ntap1, whose own nBuLay notches the
    buried layer that the DRC deck generates under a wide NWell (NBL.a)."""
    contacts = int((length - 2 * 0.07 - CONT) // TAP_PITCH) + 1
    span = (contacts - 1) * TAP_PITCH + CONT + 2 * 0.07
    box(cell, "activ", x, y - TAP_ACTIV / 2, x + span, y + TAP_ACTIV / 2)
    for index in range(contacts):
        square(cell, "cont", x + 0.07 + CONT / 2 + index * TAP_PITCH, y, CONT)


def port_label(cell, net, layer, x, y, size=VIA_PAD):
    """A port on metal in the top cell: its text on the label purpose over a pin box."""
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, datatype=PIN)
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYERS[layer], texttype=LABEL))


def place(cell, child, x, y, mirror=False):
    """A reference to child at (x, y), its x turned to -x first when mirrored."""
    if mirror:
        cell.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=3.141592653589793, x_reflection=True))
    else:
        cell.add(gdstk.Reference(child, (snap(x), snap(y))))


# ----------------------------------------------------------------------------
# Rows and channel
# ----------------------------------------------------------------------------
# Devices stand in slots: a pMOS row under the vdd rail, an nMOS row over the
# vss rail, and a routing channel between them. Neighbours in a row that share
# a diffusion net are joined by a Metal1 bar on the rail side. Every other
# terminal off its row's rail gets a Metal2 column into the channel, where
# each net runs on one Metal1 track. A gate is jogged in poly to a column of
# its own, one pitch past the right-hand diffusion. Gates tied to a supply
# reach its track, which a column in the margin takes to the rail: vdd on
# the left and vss on the right, so that neither needs the other's track
# above or below its own.

@dataclass
class Slot:
    top:         Device = None
    bottom:      Device = None
    top_left:    str = None     # net wanted on the left diffusion, where it matters
    bottom_left: str = None


@dataclass
class Terminal:
    net:   str
    x:     float
    side:  str              # "top" or "bottom"
    gate:  bool


@dataclass
class Rows:
    width:    float
    height:   float
    tracks:   dict          # net: y of its Metal1 track
    spans:    dict          # net: x extent of its track
    rails:    dict          # net: (y0, y1) of its Metal1 rail
    columns:  dict          # net: x of its columns
    lengths:  dict          # net: drawn track and column length, um
    geometry: "Geometry"


def slot_pitch(footprint):
    return snap(footprint.right + 2 * PITCH - footprint.left + SLOT_MARGIN)


def assign_tracks(spans, above, apart=()):
    """Constrained left-edge packing, top track first.

    above[n] holds the nets that must lie above n. No two nets of apart run
    side by side on neighbouring tracks."""
    remaining, tracks = set(spans), []
    while remaining:
        ready = sorted((net for net in remaining if not (above.get(net, set()) & remaining)), key=lambda net: (spans[net][0], net))
        if not ready:
            raise RuntimeError(f"cyclic column constraints among {sorted(remaining)}")
        neighbours = [net for net in (tracks[-1] if tracks else []) if net in apart]
        track, reach = [], None
        for net in ready:
            beside = net in apart and any(spans[net][0] < spans[other][1] and spans[other][0] < spans[net][1] for other in neighbours)
            if not beside and (reach is None or spans[net][0] >= reach + TRACK_GAP):
                track.append(net)
                reach = spans[net][1]
        tracks.append(track)
        remaining -= set(track)
    return tracks


def orient(row, rail, wanted):
    """(left net, right net) of each device in a row, so that neighbours share a diffusion where they can."""
    sides = {}
    for index, device in enumerate(row):
        if device is None:
            continue
        pair = (device.source, device.drain)
        before = row[index - 1] if index > 0 else None
        after = row[index + 1] if index + 1 < len(row) else None
        if wanted[index] in pair:
            left = wanted[index]
        elif before is not None and sides[index - 1][1] in pair and sides[index - 1][1] != rail:
            left = sides[index - 1][1]
        elif after is not None and (shared := [net for net in pair if net in (after.source, after.drain) and net != rail]):
            left = pair[1] if shared[0] == pair[0] else pair[0]
        else:
            left = device.source
        sides[index] = (left, pair[1] if left == pair[0] else pair[0])
    return sides


class Geometry:
    """Heights of the rows, channel and rails for a number of tracks."""

    def __init__(self, slots, count):
        bottom = max((slot.bottom.width for slot in slots if slot.bottom), default=0)
        top = max((slot.top.width for slot in slots if slot.top), default=0)
        self.n_top = snap(RAIL + 0.6 + bottom)
        self.first_track = snap(self.n_top + GATE_OVERHANG + POLY_PAD + 0.22 + WIRE / 2)
        self.count = count
        channel_top = self.first_track + (count - 1) * PITCH + WIRE / 2
        self.p_bottom = snap(channel_top + 0.22 + POLY_PAD + GATE_OVERHANG)
        self.top_rail = snap(self.p_bottom + top + 0.8)
        self.height = snap(self.top_rail + RAIL)

    def track(self, index):
        """y of track index, counted from the top."""
        return snap(self.first_track + (self.count - 1 - index) * PITCH)

    def pad(self, terminal):
        if terminal.side == "top":
            return snap(self.p_bottom - GATE_OVERHANG - POLY_PAD / 2) if terminal.gate else snap(self.p_bottom + STRIP_PAD[1] / 2)
        return snap(self.n_top + GATE_OVERHANG + POLY_PAD / 2) if terminal.gate else snap(self.n_top - STRIP_PAD[1] / 2)


def draw_rows(cell, kit, slots, reach=None, equal=(), apart=(), taps=(), rails=("vdd", "vss"), x0=0.0, right=None,
              packed=False):
    """Draw the slots from x0 and route them.

    reach[net] lists further x that a net's track must cover. equal holds
    groups of nets whose tracks are extended to the right until every net of
    a group has the same drawn length of track and column. No two nets of
    apart get neighbouring tracks where they run side by side. Packed slots
    are each as wide as their own devices need, rather than all as wide as
    the widest."""
    reach = reach or {}
    top_rail, bottom_rail = rails
    rail_of = {"top": top_rail, "bottom": bottom_rail}
    footprints = {device.name: kit.mos(device) for slot in slots for device in (slot.top, slot.bottom) if device}
    pitch = max(slot_pitch(footprint) for footprint in footprints.values())
    tied = {net for slot in slots for side, rail in rail_of.items() if (device := getattr(slot, side))
            for net in (device.gate, device.source, device.drain) if net in rails and (net != rail or net == device.gate)}
    first = x0 + (2 if tied else 1) * PITCH - min(footprint.left for footprint in footprints.values())
    origins = [snap(first + index * pitch) for index in range(len(slots))]
    end = origins[-1] + max(f.right for f in footprints.values()) + PITCH
    if packed:
        used = [[footprints[device.name] for device in (slot.top, slot.bottom) if device] for slot in slots]
        origins = [snap(first)]
        for before, after in zip(used, used[1:]):
            reach_before = max(f.right + 2 * PITCH + SLOT_MARGIN for f in before)
            origins.append(snap(origins[-1] + reach_before - min(f.left for f in after)))
        end = origins[-1] + max(f.right for f in used[-1]) + PITCH
    strap_x = {top_rail: snap(x0 + PITCH), bottom_rail: snap(end + PITCH)}
    width = snap(right if right is not None else end + (3 if tied else 1) * PITCH)

    # terminals, bars and clusters
    terminals, bars, cluster = [], [], {}
    for side in ("top", "bottom"):
        row = [getattr(slot, side) for slot in slots]
        sides = orient(row, rail_of[side], [getattr(slot, f"{side}_left") for slot in slots])
        previous = None
        for index, device in enumerate(row):
            if device is None:
                previous = None
                continue
            footprint, origin = footprints[device.name], origins[index]
            left_net, right_net = sides[index]
            left = Terminal(left_net, snap(origin + footprint.left), side, False)
            right_terminal = Terminal(right_net, snap(origin + footprint.right), side, False)
            gate = Terminal(device.gate, snap(origin + footprint.right + PITCH), side, True)
            terminals += [left, right_terminal, gate]
            cluster[id(left)] = id(left)
            cluster[id(right_terminal)] = id(right_terminal)
            if previous and previous[0].net == left_net and left_net != rail_of[side]:
                bars.append((previous[0], left, min(device.width, previous[1])))
                cluster[id(left)] = cluster[id(previous[0])]
            previous = (right_terminal, device.width)

    # columns: one for each cluster and each gate, none for a net with a single connection
    columns = []
    points = {}
    for terminal in terminals:
        if not terminal.gate and terminal.net == rail_of[terminal.side]:
            continue
        key = ("gate", id(terminal)) if terminal.gate else ("cluster", cluster[id(terminal)])
        points.setdefault(terminal.net, {}).setdefault(key, terminal)
    for net, found in points.items():
        if len(found) > 1 or net in reach or net in rails:
            columns += list(found.values())
    straps = [Terminal(net, strap_x[net], "top" if net == top_rail else "bottom", False) for net in rails if net in tied]

    # Devices of unlike length in one slot can bring two columns closer than
    # M2.b, which the uniform pitch never does.
    places_x = sorted({column.x for column in columns + straps})
    crowded = [(a, b) for a, b in zip(places_x, places_x[1:]) if b - a < WIRE + M2_SPACE - 1e-6]
    if crowded:
        raise RuntimeError(f"{cell.name}: columns at x = {crowded[0][0]:.3f} and {crowded[0][1]:.3f} are too close")

    # tracks
    places = {}
    for column in columns + straps:
        places.setdefault(column.net, set()).add(column.x)
    for net, extra in reach.items():
        places.setdefault(net, set()).update(extra)
    base = {net: (snap(min(xs) - TRACK_END), snap(max(xs) + TRACK_END)) for net, xs in places.items()
            if len(xs) > 1 or net in reach}
    above, by_place = {}, {}
    for column in columns + straps:
        by_place.setdefault(column.x, {}).setdefault(column.side, set()).add(column.net)
    for sides in by_place.values():
        for upper in sides.get("top", ()):
            for lower in sides.get("bottom", ()):
                if upper != lower:
                    if upper not in base or lower not in base:
                        raise RuntimeError(f"{upper} over {lower} at one column, one of them with no track")
                    above.setdefault(lower, set()).add(upper)

    def column_lengths(geometry, track_y):
        lengths = {}
        for x in by_place:
            here = [column for column in columns if column.x == x]
            for net in {column.net for column in here}:
                ends = [geometry.pad(column) for column in here if column.net == net]
                if net in track_y:
                    ends.append(track_y[net])
                lengths[net] = lengths.get(net, 0) + max(ends) - min(ends)
        return lengths

    # Room for the extensions is kept on the tracks while packing, and grows
    # until it holds them, so that extending a track never moves a net.
    room = {}
    for attempt in range(20):
        spans = {net: (left, snap(right_end + room.get(net, 0))) for net, (left, right_end) in base.items()}
        tracks = assign_tracks(spans, above, set(apart))
        geometry = Geometry(slots, len(tracks))
        track_y = {net: geometry.track(index) for index, track in enumerate(tracks) for net in track}
        drawn = column_lengths(geometry, track_y)
        lengths = {net: drawn.get(net, 0) + base[net][1] - base[net][0] for net in base}
        extension = {}
        for group in equal:
            longest = max(lengths[net] for net in group)
            extension.update({net: snap(longest - lengths[net]) for net in group})
        if all(extension[net] <= room.get(net, 0) for net in extension):
            break
        for net in extension:
            room[net] = max(room.get(net, 0), extension[net])
    else:
        raise RuntimeError(f"the drawn lengths of {equal} do not settle")
    spans = {net: (left, snap(right_end + extension.get(net, 0))) for net, (left, right_end) in base.items()}
    for net in extension:
        lengths[net] += extension[net]

    # devices, gate jogs, pads and rail straps
    rail_y = {bottom_rail: (0.0, RAIL), top_rail: (geometry.top_rail, geometry.height)}
    for origin, slot in zip(origins, slots):
        for side, device in (("top", slot.top), ("bottom", slot.bottom)):
            if not device:
                continue
            footprint = footprints[device.name]
            y = geometry.p_bottom if side == "top" else snap(geometry.n_top - device.width)
            place(cell, footprint.cell, origin, y)
            gate_x = origin + footprint.right + PITCH
            jog = geometry.pad(Terminal(device.gate, gate_x, side, True))
            box(cell, "gatpoly", origin + footprint.gate[0], jog - POLY_PAD / 2, gate_x + POLY_PAD / 2, jog + POLY_PAD / 2)
            poly_contact(cell, gate_x, jog)
            for offset in (footprint.left, footprint.right):
                terminal = next(t for t in terminals if t.side == side and not t.gate and t.x == snap(origin + offset))
                strip_x = origin + offset
                if terminal.net == rail_of[side]:
                    far = y + device.width if side == "top" else y
                    target = rail_y[terminal.net][0] + 0.1 if side == "top" else rail_y[terminal.net][1] - 0.1
                    box(cell, "metal1", strip_x - footprint.strip / 2, far, strip_x + footprint.strip / 2, target)
                elif terminal in columns:
                    pad_y = geometry.pad(terminal)
                    box(cell, "metal1", strip_x - STRIP_PAD[0] / 2, pad_y - STRIP_PAD[1] / 2,
                        strip_x + STRIP_PAD[0] / 2, pad_y + STRIP_PAD[1] / 2)
                    square(cell, "via1", strip_x, pad_y, VIA)
            if any(t.gate and t.x == snap(gate_x) and t.side == side for t in columns):
                square(cell, "via1", gate_x, jog, VIA)

    # bars on the rail side
    # A bar that would end closer than M1.b to a strip's column pad is grown
    # into the pad, since the two would otherwise leave a notch beside the strip.
    for left, right_terminal, height in bars:
        half = min(f.strip for f in footprints.values()) / 2
        thickness = BAR if height - BAR - STRIP_PAD[1] >= M1_SPACE else max(BAR, height - STRIP_PAD[1])
        if left.side == "top":
            y0 = geometry.p_bottom + height - thickness
        else:
            y0 = geometry.n_top - height
        box(cell, "metal1", left.x - half, y0, right_terminal.x + half, y0 + thickness)

    # rails and taps
    for net, (y0, y1) in rail_y.items():
        box(cell, "metal1", 0, y0, width, y1)
    box(cell, "nwell", 0, geometry.p_bottom - WELL_MARGIN, width, geometry.height + 0.3)
    for tap_x in taps:
        ntap(cell, tap_x, sum(rail_y[top_rail]) / 2, RAIL)
        place(cell, kit.ptap(), tap_x, rail_y[bottom_rail][0])

    # columns, merged where both rows meet one net at one place
    for x in sorted(by_place):
        here = [column for column in columns if column.x == x]
        for net in {column.net for column in here}:
            ends = [geometry.pad(column) for column in here if column.net == net]
            if net in track_y:
                square(cell, "via1", x, track_y[net], VIA)
                ends.append(track_y[net])
            wire(cell, "metal2", [(x, min(ends) - VIA_PAD / 2 + WIRE / 2), (x, max(ends) + VIA_PAD / 2 - WIRE / 2)])
    for strap in straps:
        rail_centre = sum(rail_y[strap.net]) / 2
        for y in (rail_centre, track_y[strap.net]):
            square(cell, "via1", strap.x, y, VIA)
            square(cell, "metal2", strap.x, y, VIA_PAD)
        wire(cell, "metal2", [(strap.x, rail_centre), (strap.x, track_y[strap.net])])

    # tracks
    for net, y in track_y.items():
        box(cell, "metal1", spans[net][0], y - WIRE / 2, spans[net][1], y + WIRE / 2)

    placed = {}
    for column in columns:
        placed.setdefault(column.net, []).append(column.x)
    return Rows(width, geometry.height, track_y, spans, rail_y, placed, lengths, geometry)


def label_net(cell, rows, net):
    """A port label on the net's track, or else on its first column."""
    if net in rows.tracks:
        port_label(cell, net, "metal1", rows.spans[net][0] + WIRE / 2, rows.tracks[net], size=WIRE)
    else:
        middle = (rows.geometry.first_track + rows.geometry.track(0)) / 2
        port_label(cell, net, "metal2", rows.columns[net][0], middle, size=WIRE)


# ----------------------------------------------------------------------------
# Mutex
# ----------------------------------------------------------------------------
# The a half is drawn once and placed twice, the b half as its mirror image.
# The latch nodes change tracks at the axis, one over Metal2 and one over
# Metal3, the only place where the halves differ.

MUTEX_STAGES = ("out", "inv", "req", "hold", "filter")
CROSS_OUTER = 1.1
CROSS_INNER = 0.5


def mutex(library, kit):
    devices = read_devices("mutex")
    half_devices = {name[:-2]: device for name, device in devices.items() if name.endswith("_a")}
    slots = [Slot(half_devices[f"xmp_{stage}"], half_devices[f"xmn_{stage}"]) for stage in MUTEX_STAGES]

    # width from a trial drawing, then the real half
    trial = draw_rows(gdstk.Cell("trial"), kit, slots, x0=0.3)
    last_column = max(x for xs in trial.columns.values() for x in xs)
    axis = snap(last_column + CROSS_OUTER + PITCH + PITCH / 2)
    reach = {"request_a": {TRACK_END}, "grant_a": {TRACK_END}, "latch_a": {axis - CROSS_INNER}, "latch_b": {axis - CROSS_INNER}}

    half = gdstk.Cell("mutex_half")
    rows = draw_rows(half, kit, slots, reach=reach, taps=(0.3,), x0=0.3, right=axis)
    library.add(half)

    top = gdstk.Cell("mutex")
    place(top, half, 0, 0)
    place(top, half, 2 * axis, 0, mirror=True)
    crossover(top, axis, rows.tracks["latch_a"], rows.tracks["latch_b"])

    # ports
    port_label(top, "vdd", "metal1", PITCH, sum(rows.rails["vdd"]) / 2)
    port_label(top, "vss", "metal1", PITCH, sum(rows.rails["vss"]) / 2)
    for net in ("request", "grant"):
        port_label(top, f"{net}_a", "metal1", PITCH / 2, rows.tracks[f"{net}_a"], size=WIRE)
        port_label(top, f"{net}_b", "metal1", 2 * axis - PITCH / 2, rows.tracks[f"{net}_a"], size=WIRE)
    library.add(top)
    return top


def crossover(cell, axis, y_a, y_b):
    """Join each latch node's track in one half to its own track in the other."""
    upper, lower = max(y_a, y_b), min(y_a, y_b)
    bridge = upper + LONE_PAD / 2 + 0.21 + WIRE / 2 + 0.02

    # upper left to lower right on Metal2
    outer_left, outer_right = axis - CROSS_OUTER, axis + CROSS_OUTER
    via_stack(cell, outer_left, upper, 1, 2)
    via_stack(cell, outer_right, lower, 1, 2)
    wire(cell, "metal2", [(outer_left, upper), (outer_left, bridge), (outer_right, bridge), (outer_right, lower)])

    # lower left to upper right on Metal3
    inner_left, inner_right = axis - CROSS_INNER, axis + CROSS_INNER
    via_stack(cell, inner_left, lower, 1, 3, pad=LONE_PAD)
    via_stack(cell, inner_right, upper, 1, 3, pad=LONE_PAD)
    wire(cell, "metal3", [(inner_left, lower), (inner_left, bridge), (inner_right, bridge), (inner_right, upper)])


# ----------------------------------------------------------------------------
# Arrival detectors
# ----------------------------------------------------------------------------
# Each four-input gate stands in eight slots with one input per slot in each
# series leg, so every input's two leg gates are four slots apart and one
# of them sits over its single device in the other row. Tree and replica are
# the same blocks in the same order, the replica lacking the second
# four-input gate. Every arrival input and the centre get tracks extended to
# one drawn length, and so do the like nodes of the tree and replica paths.
# None of these nets runs beside another on a neighbouring track, since two
# that switch together or against each other would otherwise load each other
# less or more than a quiet neighbour does.

TAP_EVERY = 8


def named(devices, *names):
    return [devices[name] if name else None for name in names]


def four_input(devices, group, legs, singles, foot=None):
    """Eight slots: the legs in one row, and the singles under their inputs' nearer leg gates, output side inward."""
    leg_names = [f"{legs}{group}_{index}" for index in ("14", "13", "12", "11", "21", "22", "23", "24")]
    single_names = [None, None] + [f"{singles}{group}_{index}" for index in (2, 1, 4, 3)] + [f"{foot}{group}" if foot else None, None]
    return named(devices, *leg_names), named(devices, *single_names)


def two_input(devices, name, stacked, parallel, head=None):
    """Four slots: the two series legs in one row, any head and the parallel pair in the other."""
    stack_names = [f"{stacked}_{name}_{leg}" for leg in ("1b", "1a", "2b", "2a")]
    parallel_names = [f"{head}_head_{name}" if head else None, f"{parallel}_{name}_a", f"{parallel}_{name}_b", None]
    return named(devices, *stack_names), named(devices, *parallel_names)


def buffers(devices, name):
    return named(devices, f"xmp_out_{name}", f"xmp_buf_{name}"), named(devices, f"xmn_out_{name}", f"xmn_buf_{name}")


def detector(library, kit, cell_name, plan, inputs, outputs, matched, hints=()):
    """Place plan, a list of blocks as (top row, bottom row), left to right, and route it.

    The inputs, and each group in matched, get one drawn length."""
    slots = [Slot(upper, lower) for top, bottom in plan for upper, lower in zip(top, bottom)]
    for slot in slots:
        for side in ("top", "bottom"):
            device = getattr(slot, side)
            for name, net in hints:
                if device and device.name == name:
                    setattr(slot, f"{side}_left", net)
    pitch = max(slot_pitch(kit.mos(device)) for slot in slots for device in (slot.top, slot.bottom) if device)
    taps = [0.3 + index * TAP_EVERY * pitch for index in range(len(slots) // TAP_EVERY + 1)]

    cell = gdstk.Cell(cell_name)
    rows = draw_rows(cell, kit, slots, equal=[inputs] + matched, apart=inputs + sum(matched, []), taps=taps, x0=0.3)
    port_label(cell, "vdd", "metal1", PITCH, sum(rows.rails["vdd"]) / 2)
    port_label(cell, "vss", "metal1", PITCH, sum(rows.rails["vss"]) / 2)
    for net in inputs + outputs:
        label_net(cell, rows, net)
    library.add(cell)

    for group in [inputs] + matched:
        print(f"{cell_name}: {group[0]} and {len(group) - 1} more drawn {rows.lengths[group[0]]:.2f} um each")
    return cell


def first_arrival(library, kit):
    devices = read_devices("first_arrival")

    def nor4(group):
        return four_input(devices, group, "xmp_leg", "xmn_pull", "xmn_foot")

    def nand2(name):
        head = "xmp" if f"xmp_head_{name}" in devices else None
        stack, parallel = two_input(devices, name, "xmn", "xmp", head)
        return parallel, stack

    plan = [nor4("14"), buffers(devices, "tree"), nand2("tree"), nor4("58"),
            nor4("0"), buffers(devices, "replica"), nand2("replica")]
    inputs = [f"arrival{index}" for index in range(1, 9)] + ["centre"]
    matched = [["quiet14", "quiet58", "quiet0"], ["any", "any0"], ["ready_tree", "ready_replica"]]
    # Feet on the outside, so the two output clusters of each NOR4 are shared pairs
    hints = [(f"xmn_pull{group}_2", f"foot{group}") for group in ("14", "58", "0")]
    return detector(library, kit, "first_arrival", plan, inputs, ["first", "centre_first"], matched, hints)


def last_arrival(library, kit):
    devices = read_devices("last_arrival")

    def nand4(group):
        legs, pulls = four_input(devices, group, "xmn_leg", "xmp_pull")
        return pulls, legs

    def nor2(name):
        return two_input(devices, name, "xmp", "xmn")

    plan = [nand4("14"), buffers(devices, "tree"), nor2("tree"), nand4("58"),
            nand4("0"), buffers(devices, "replica"), nor2("replica")]
    inputs = [f"arrival{index}" for index in range(1, 9)] + ["centre"]
    matched = [["wait14", "wait58", "wait0"], ["all", "all0"], ["ready_tree", "ready_replica"]]
    return detector(library, kit, "last_arrival", plan, inputs, ["last", "centre_last"], matched)


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------
# Five pixel segments stand at the left under the pixel cap, with three
# threshold fingers over them. The fourth finger, the first buffer, the
# sense clear and the buffer chain follow, so sense and sharp stay within a
# few slots. The cascode gate's pass pair and pull-down stand beside the
# last buffer, which drives them, and the last segment and the cascode sit
# at the right end, one slot from the pass pair. The node runs the length
# of the cell instead, being quiet and
# loaded by its own cap. Each top plate comes down through a Metal5 island
# outside its bottom plate, the pixel cap's at the left edge and the node
# cap's in the gap between the caps, on the node track. Each bottom plate
# is tied to the vss rail under it. Nothing but the node's own top plate
# lies over the node cap.

FRONTEND_BOTTOM = ("xmn_pix6", "xmn_pix5", "xmn_pix4", "xmn_pix3", "xmn_pix2", "xmn_b1", "xmn_clear", "xmn_b1_foot",
                   "xmn_inv_pre", "xmn_b2", "xmn_b3", "xmn_b4_1", "xmn_b4_2", "xmn_cutoff", "xmn_pass",
                   "xmn_pix1", "xmn_eval", "xmn_test")
FRONTEND_TOP    = (None, "xmp_pre", "xmp_th_1", "xmp_th_2", "xmp_th_3", "xmp_th_4", "xmp_latch", "xmp_b1",
                   "xmp_reset", "xmp_b2", "xmp_b3", "xmp_b4_1", "xmp_b4_2", None, "xmp_pass",
                   "xmp_inv_pre", None, None)
# Left diffusions that keep a column off its neighbour in the other row
FRONTEND_LEFT   = {"xmp_th_1": "vdd", "xmp_th_2": "sense", "xmp_th_3": "vdd", "xmp_th_4": "sense",
                   "xmp_latch": "sense", "xmn_clear": "sense"}
FRONTEND_PORTS  = ("pixel", "precharge_n", "evaluate", "force", "arrival")
FRONTEND_QUIET  = ("node", "sense", "pixel")    # no two on neighbouring tracks
ISLAND          = snap(TOP_VIA + 2 * TOP_VIA_M5)
PLATE_INSET     = 0.95    # TopMetal1 top plate inside the Metal5 bottom plate
STACK_EVERY     = 2.0


def frontend(library, kit):
    devices = read_devices("frontend")
    capacitors = read_capacitors("frontend")
    slots = [Slot(upper, lower, FRONTEND_LEFT.get(upper.name) if upper else None, FRONTEND_LEFT.get(lower.name) if lower else None)
             for upper, lower in zip(named(devices, *FRONTEND_TOP), named(devices, *FRONTEND_BOTTOM))]
    placed = {device.name for slot in slots for device in (slot.top, slot.bottom) if device}
    if placed != set(devices):
        raise RuntimeError(f"frontend: devices left out {sorted(set(devices) - placed)}")

    # pixel island at the left edge, then the rows
    pixel_x = snap(TOP_WIRE / 2 + 0.1)
    pixel_plate = snap(pixel_x + ISLAND / 2 + 3 * M5_SPACE)
    reach = {"pixel": {pixel_x}, **{net: set() for net in FRONTEND_PORTS if net != "pixel"}}
    x0 = snap(pixel_x + PITCH)
    taps = [snap(x0 + index * 8.0) for index in range(8)]
    trial = draw_rows(gdstk.Cell("trial"), kit, slots, reach=reach, apart=FRONTEND_QUIET, x0=x0, packed=True)
    taps = [x for x in taps if x + RAIL < trial.width]

    # node island clear of the pixel cap, on a node column or on the node
    # track where no column passes
    pixel_cap, node_cap = capacitors["xc_pixel"], capacitors["xc_node"]
    pixel_right = pixel_plate + pixel_cap.width + 2 * MIM_MARGIN
    clear = snap(pixel_right - PLATE_INSET + TOP_WIRE + TOP_WIRE / 2)
    node_columns = set(trial.columns["node"])
    others = [x for net, xs in trial.columns.items() if net != "node" for x in xs]
    node_x = clear
    while node_x not in node_columns and any(abs(node_x - x) < WIRE / 2 + M2_SPACE + VIA_PAD / 2 for x in others + list(node_columns)):
        node_x = snap(node_x + GRID)
    reach["node"] = {node_x}
    node_plate = snap(node_x + ISLAND / 2 + 3 * M5_SPACE)
    if node_plate + node_cap.width + 2 * MIM_MARGIN > trial.width:
        raise RuntimeError(f"frontend: the node cap from x = {node_plate:.2f} runs past the rows")

    cell = gdstk.Cell("frontend")
    rows = draw_rows(cell, kit, slots, reach=reach, apart=FRONTEND_QUIET, taps=taps, x0=x0, packed=True)

    # capacitors
    for capacitor, left, x in ((pixel_cap, pixel_plate, pixel_x), (node_cap, node_plate, node_x)):
        if capacitor.bottom != "vss":
            raise RuntimeError(f"frontend: {capacitor.name} has its bottom plate on {capacitor.bottom}, not vss")
        place(cell, kit.cmim(capacitor), left + MIM_MARGIN, MIM_MARGIN)
        right = left + capacitor.width + 2 * MIM_MARGIN
        top_plate = (left + PLATE_INSET, MIM_MARGIN + PLATE_INSET,
                     right - PLATE_INSET, MIM_MARGIN + capacitor.length + MIM_MARGIN - PLATE_INSET)
        top_plate_down(cell, x, rows.tracks[capacitor.top], top_plate)

        # bottom plate to the vss rail
        rail_y = sum(rows.rails["vss"]) / 2
        count = int((right - left - 2 * VIA_PAD) // STACK_EVERY) + 1
        for index in range(count):
            via_stack(cell, snap(left + VIA_PAD + index * STACK_EVERY), rail_y, 1, 5, pad=LONE_PAD)

    # ports
    port_label(cell, "vdd", "metal1", PITCH, sum(rows.rails["vdd"]) / 2)
    port_label(cell, "vss", "metal1", PITCH, sum(rows.rails["vss"]) / 2)
    for net in FRONTEND_PORTS:
        label_net(cell, rows, net)
    library.add(cell)
    return cell


def top_plate_down(cell, x, y, plate):
    """Take a cap's top plate from TopMetal1 down to the Metal1 track at (x, y)."""
    # A Metal2 pad no wider than a column, to keep M2.b to the next column
    stretch = LONE_PAD * LONE_PAD / VIA_PAD
    square(cell, "via1", x, y, VIA)
    box(cell, "metal2", x - VIA_PAD / 2, y - stretch / 2, x + VIA_PAD / 2, y + stretch / 2)
    square(cell, "via2", x, y, VIA)
    via_stack(cell, x, y, 3, 4, pad=LONE_PAD)
    square(cell, "via4", x, y, VIA)
    square(cell, "metal5", x, y, ISLAND)
    square(cell, "topvia1", x, y, TOP_VIA)

    # The strip into the plate runs at a height the plate covers, which the
    # track need not be.
    half = TOP_WIRE / 2
    strip_y = min(max(y, plate[1] + half), plate[3] - half)
    box(cell, "topmetal1", x - half, min(y, strip_y) - half, x + half, max(y, strip_y) + half)
    box(cell, "topmetal1", x - half if x < plate[0] else plate[2] - half, strip_y - half,
        plate[0] + half if x < plate[0] else x + half, strip_y + half)


# ----------------------------------------------------------------------------
# Centre cell
# ----------------------------------------------------------------------------
# The front end and both detectors stand in one row on a common vss rail,
# each as drawn. A channel over the detectors holds the inter-leaf wiring:
# Metal3 runs vertically, Metal4 horizontally on tracks. Every arrival input
# has its port on its track where both arms to the detectors are equally
# long, and arrival0 reaches a like branch point on a trunk of its own. Each
# mutex stands over its detector's outputs, centred between them so that both
# requests see the same length, the min arbiter as the mirror image of the
# max arbiter. Nothing is drawn over the front end's capacitors.
#
# Every run keeps an empty track on either side, as the detectors keep their
# inputs apart. In a first extraction with runs 0.3 um apart, two arrival
# inputs on neighbouring tracks coupled by about 12 fF (0.19 fF per um).

LEAF_GAP      = 1.5     # between row neighbours, holds the supply joins
ROUTE         = 0.30    # Metal3 and Metal4, 0.055 past a via on every side
ROUTE_PITCH   = 1.20    # an empty track between two runs
ROUTE_CLEAR   = ROUTE + 0.21    # M3.b and M4.b between parallel routes
CHANNEL_GAP   = 0.60    # between the row and the channel, and the channel and the mutexes
RISER         = 1.0     # mutex port to its Metal3 riser
STUB          = 0.6     # grant tracks past the mutex edge
STRAP_SIDE    = 2.0     # mutex edge to its vdd strap, outside the riser
STRAP         = 0.50    # Metal2 supply straps
JOIN          = RAIL    # Metal1 supply joins in the row gaps
CAP_CLEAR     = 0.5     # routing kept this far outside the front end's plates


@dataclass(eq=False)
class Placed:
    """A leaf placed in the centre cell, with its ports in the centre's frame."""
    cell:   gdstk.Cell
    x:      float
    y:      float
    mirror: bool = False

    def point(self, x, y):
        return (snap(self.x - x if self.mirror else self.x + x), snap(self.y + y))

    @property
    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        xs = sorted(self.point(x, 0)[0] for x in (x0, x1))
        return (xs[0], snap(self.y + y0), xs[1], snap(self.y + y1))

    def label(self, net):
        found = [label for label in self.cell.labels if label.text == net]
        if len(found) != 1:
            raise RuntimeError(f"{self.cell.name} has {len(found)} labels {net}")
        return found[0]

    def port(self, net):
        return self.point(*self.label(net).origin)

    def shape(self, net, layer="metal1"):
        """(x0, y0, x1, y1) of the drawn metal under a port label."""
        x, y = self.label(net).origin
        for polygon in self.cell.get_polygons(layer=LAYERS[layer], datatype=DRAWING):
            if polygon.contain((x, y)):
                (a, b), (c, d) = polygon.bounding_box()
                corners = [self.point(a, b), self.point(c, d)]
                return (min(p[0] for p in corners), min(p[1] for p in corners),
                        max(p[0] for p in corners), max(p[1] for p in corners))
        raise RuntimeError(f"{self.cell.name}: no {layer} under the label {net}")

    def column(self, net, top=False):
        """Where a via2 can land on the port's Metal2 column: at the label, or on the column's top pad.

        A track's label sits TRACK_END - WIRE/2 short of the net's first column."""
        label = self.label(net)
        x, y = label.origin
        if label.layer == LAYERS["metal1"]:
            x += TRACK_END - WIRE / 2
        found = [polygon for polygon in self.cell.get_polygons(layer=LAYERS["metal2"], datatype=DRAWING) if polygon.contain((x, y))]
        if not found:
            raise RuntimeError(f"{self.cell.name}: no Metal2 column under {net} at x = {x:.3f}")
        if top:
            y = max(polygon.bounding_box()[1][1] for polygon in found) - VIA_PAD / 2
        return self.point(x, y)


class Channel:
    """Metal4 tracks over the row, Metal3 verticals, and the drawn length of every route."""

    def __init__(self, cell, bottom, keep_out):
        self.cell = cell
        self.bottom = bottom
        self.keep_out = keep_out
        self.tracks = []        # x extents of the runs on each track
        self.verticals = []     # (x, y0, y1, net)
        self.lengths = {}

    def track(self, span):
        """The lowest track with room for a run over span."""
        for index, runs in enumerate(self.tracks):
            if all(span[1] + ROUTE_CLEAR <= left or right + ROUTE_CLEAR <= span[0] for left, right in runs):
                runs.append(span)
                return index
        self.tracks.append([span])
        return len(self.tracks) - 1

    def y(self, index):
        return snap(self.bottom + ROUTE / 2 + index * ROUTE_PITCH)

    @property
    def top(self):
        return snap(self.bottom + len(self.tracks) * ROUTE_PITCH)

    def clear_of_plates(self, x0, y0, x1, y1):
        for left, bottom, right, top in self.keep_out:
            if min(x0, x1) - ROUTE / 2 < right and left < max(x0, x1) + ROUTE / 2 and \
                    min(y0, y1) - ROUTE / 2 < top and bottom < max(y0, y1) + ROUTE / 2:
                raise RuntimeError(f"centre: a route from {(x0, y0)} to {(x1, y1)} crosses the front end's capacitors")

    def vertical(self, net, x, y0, y1):
        self.clear_of_plates(x, y0, x, y1)
        for other_x, low, high, other in self.verticals:
            if other != net and abs(other_x - x) < ROUTE_CLEAR and low < max(y0, y1) + ROUTE_CLEAR and min(y0, y1) - ROUTE_CLEAR < high:
                raise RuntimeError(f"centre: {net} at x = {x:.3f} runs beside {other}")
        self.verticals.append((x, min(y0, y1), max(y0, y1), net))
        wire(self.cell, "metal3", [(x, y0), (x, y1)], width=ROUTE)

    def horizontal(self, y, x0, x1):
        self.clear_of_plates(x0, y, x1, y)
        wire(self.cell, "metal4", [(x0, y), (x1, y)], width=ROUTE)
        square(self.cell, "via3", x0, y, VIA)
        square(self.cell, "via3", x1, y, VIA)


def pin_up(cell, x, y):
    """A via2 on a leaf's Metal2 column, under the end of a Metal3 route."""
    square(cell, "via2", x, y, VIA)
    square(cell, "metal3", x, y, ROUTE)


def mutex_port(cell, mutex, net, outward):
    """Take a mutex's track out past its edge to a stack up to Metal3; returns the riser's foot."""
    x, y = mutex.port(net)
    edge = mutex.box[0] if outward < 0 else mutex.box[2]
    foot = snap(edge + outward * RISER)
    wire(cell, "metal1", [(x, y), (foot, y)])
    square(cell, "metal1", foot, y, VIA_PAD)
    square(cell, "via1", foot, y, VIA)
    square(cell, "metal2", foot, y, LONE_PAD)
    pin_up(cell, foot, y)
    return foot, y


def grant_stub(cell, mutex, net, outward):
    x, y = mutex.port(net)
    edge = mutex.box[0] if outward < 0 else mutex.box[2]
    end = snap(edge + outward * STUB)
    wire(cell, "metal1", [(x, y), (end, y)])
    return snap((x + end) / 2), y


def join_rails(cell, left, right, net):
    """Metal1 from one leaf's rail across the gap to its right neighbour's."""
    (ax0, ay0, ax1, ay1), (bx0, by0, bx1, by1) = left.shape(net), right.shape(net)
    middle = snap((ax1 + bx0) / 2)
    box(cell, "metal1", ax1 - 0.1, ay0, middle + JOIN / 2, ay1)
    box(cell, "metal1", middle - JOIN / 2, by0, bx0 + 0.1, by1)
    box(cell, "metal1", middle - JOIN / 2, min(ay0, by0), middle + JOIN / 2, max(ay1, by1))
    return middle, (min(ay0, by0) + max(ay1, by1)) / 2


def supply_strap(cell, x, y0, y1):
    """A Metal2 strap between two Metal1 supplies."""
    for y in (y0, y1):
        square(cell, "via1", x, y, VIA)
    wire(cell, "metal2", [(x, y0), (x, y1)], width=STRAP)


def centre(library, kit):
    # leaves
    front_cell = frontend(library, kit)
    first_cell = first_arrival(library, kit)
    last_cell = last_arrival(library, kit)
    mutex_cell = mutex(library, kit)
    cell = gdstk.Cell("centre")

    # row on a common vss rail
    row, x = [], 0.0
    for leaf in (front_cell, first_cell, last_cell):
        (x0, _), (x1, _) = leaf.bounding_box()
        rail_y = next(label.origin[1] for label in leaf.labels if label.text == "vss")
        row.append(Placed(leaf, snap(x - x0), snap(RAIL / 2 - rail_y)))
        x = snap(x + x1 - x0 + LEAF_GAP)
    front, first, last = row
    for leaf in row:
        place(cell, leaf.cell, leaf.x, leaf.y)

    # keep-out over the front end's capacitors
    plates = []
    for layer in ("metal5", "topmetal1"):
        for polygon in front_cell.get_polygons(layer=LAYERS[layer], datatype=DRAWING):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            (x0, y0), (x1, y1) = front.point(x0, y0), front.point(x1, y1)
            plates.append((x0 - CAP_CLEAR, y0 - CAP_CLEAR, x1 + CAP_CLEAR, y1 + CAP_CLEAR))

    channel = Channel(cell, snap(max(first.box[3], last.box[3]) + CHANNEL_GAP), plates)
    pins = {(leaf, net): leaf.column(net) for leaf in (first, last)
            for net in [f"arrival{index}" for index in range(1, 9)] + ["centre"]}
    source = front.column("arrival", top=True)

    # arrival inputs, each with its port where the arms are equal
    ports = {}
    for index in range(1, 9):
        net = f"arrival{index}"
        (x1, y1), (x2, y2) = pins[(first, net)], pins[(last, net)]
        track = channel.y(channel.track((x1, x2)))
        branch = snap((x1 + x2 + y1 - y2) / 2)
        channel.horizontal(track, x1, x2)
        for x_pin, y_pin in ((x1, y1), (x2, y2)):
            pin_up(cell, x_pin, y_pin)
            channel.vertical(net, x_pin, y_pin, track)
        ports[net] = (branch, track)
        channel.lengths[net] = (abs(branch - x1) + track - y1, abs(x2 - branch) + track - y2)

    # arrival0 trunk to the branch point, then equal arms
    (x1, y1), (x2, y2) = pins[(first, "centre")], pins[(last, "centre")]
    branch = snap((x1 + x2 + y1 - y2) / 2)
    arms = channel.y(channel.track((x1, x2)))
    trunk = channel.y(channel.track((source[0], branch)))
    channel.horizontal(arms, x1, x2)
    channel.horizontal(trunk, source[0], branch)
    square(cell, "via3", branch, arms, VIA)
    channel.vertical("arrival0", branch, trunk, arms)
    for x_pin, y_pin in (source, (x1, y1), (x2, y2)):
        pin_up(cell, x_pin, y_pin)
    channel.vertical("arrival0", source[0], source[1], trunk)
    channel.vertical("arrival0", x1, y1, arms)
    channel.vertical("arrival0", x2, y2, arms)
    shared = abs(branch - source[0]) + trunk - source[1] + abs(arms - trunk)
    channel.lengths["arrival0"] = (shared + abs(branch - x1) + arms - y1, shared + abs(x2 - branch) + arms - y2)

    # mutexes over their detectors' outputs, min mirrored
    requests = {"max": (first, "centre_first", "first"), "min": (last, "centre_last", "last")}
    outputs = {key: (detector.column(a), detector.column(b)) for key, (detector, a, b) in requests.items()}
    (m0, _), (m1, _) = mutex_cell.bounding_box()
    width = m1 - m0
    spans = {}
    for key, ((xa, _), (xb, _)) in outputs.items():
        left = snap((xa + xb) / 2 - width / 2)
        spans[key] = (left - RISER, left + width + RISER)
    routes = {}
    for key in requests:
        for side in (0, 1):
            target = spans[key][side] if key == "max" else spans[key][1 - side]
            x_pin = outputs[key][side][0]
            routes[(key, side)] = (channel.track(tuple(sorted((x_pin, target)))), target)

    mutex_y = snap(channel.top + CHANNEL_GAP - mutex_cell.bounding_box()[0][1])
    mutexes = {"max": Placed(mutex_cell, snap(spans["max"][0] + RISER - m0), mutex_y),
               "min": Placed(mutex_cell, snap(spans["min"][1] - RISER + m0), mutex_y, mirror=True)}
    for placed in mutexes.values():
        place(cell, placed.cell, placed.x, placed.y, mirror=placed.mirror)

    # detector outputs up to the requests, a in the order of centre.spice
    flags = {}
    for key, placed in mutexes.items():
        detector, net_a, net_b = requests[key]
        for side, (net, request) in enumerate(((net_a, "request_a"), (net_b, "request_b"))):
            outward = -1 if (side == 0) != placed.mirror else 1
            foot = mutex_port(cell, placed, request, outward)
            index, target = routes[(key, side)]
            if abs(foot[0] - target) > 1e-6:
                raise RuntimeError(f"centre: {request} of the {key} mutex is not where its route was planned")
            track = channel.y(index)
            x_pin, y_pin = outputs[key][side]
            pin_up(cell, x_pin, y_pin)
            channel.vertical(net, x_pin, y_pin, track)
            channel.horizontal(track, x_pin, foot[0])
            channel.vertical(net, foot[0], track, foot[1])
            channel.lengths[net] = (abs(foot[0] - x_pin) + foot[1] - y_pin + abs(placed.port(request)[0] - foot[0]),)

        # Both grants get a stub, so that each mutex sees its own mirror image.
        for grant, net in (("grant_a", "flag_max" if key == "max" else None), ("grant_b", "flag_min" if key == "min" else None)):
            outward = -1 if (grant == "grant_a") != placed.mirror else 1
            stub = grant_stub(cell, placed, grant, outward)
            if net:
                flags[net] = stub

    # supplies: rails joined in the row gaps, mutexes strapped down to them
    supply = {}
    for left, right in zip(row, row[1:]):
        supply[(right, "vss")] = join_rails(cell, left, right, "vss")
        supply[(right, "vdd")] = join_rails(cell, left, right, "vdd")
    vss_x = supply[(last, "vss")][0]
    vss_y = mutexes["max"].port("vss")[1]
    supply_strap(cell, vss_x, RAIL / 2, vss_y)
    for key, placed in mutexes.items():
        detector = requests[key][0]
        inward = 1 if key == "max" else -1
        rail = placed.shape("vss")
        box(cell, "metal1", min(rail[0], vss_x - JOIN / 2), rail[1], max(rail[2], vss_x + JOIN / 2), rail[3])
        strap_x = snap((placed.box[0] if key == "max" else placed.box[2]) - inward * STRAP_SIDE)
        rail = placed.shape("vdd")
        box(cell, "metal1", min(rail[0], strap_x - JOIN / 2), rail[1], max(rail[2], strap_x + JOIN / 2), rail[3])
        supply_strap(cell, strap_x, detector.port("vdd")[1], placed.port("vdd")[1])

    # ports on top-cell metal
    port_label(cell, "vss", "metal1", *supply[(first, "vss")], size=WIRE)
    port_label(cell, "vdd", "metal1", *supply[(first, "vdd")], size=WIRE)
    for net in ("pixel", "precharge_n", "evaluate", "force"):
        box(cell, "metal1", *front.shape(net))
        port_label(cell, net, "metal1", *front.port(net), size=WIRE)
    for net, (x, y) in ports.items():
        port_label(cell, net, "metal4", x, y, size=ROUTE)
    for net, (x, y) in flags.items():
        port_label(cell, net, "metal1", x, y, size=WIRE)
    library.add(cell)

    for net, lengths in channel.lengths.items():
        print(f"centre: {net} drawn {' and '.join(f'{length:.2f}' for length in lengths)} um")
    return cell


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

CELLS = {"mutex": mutex, "first_arrival": first_arrival, "last_arrival": last_arrival, "frontend": frontend,
         "centre": centre}


def main():
    parser = argparse.ArgumentParser(description="Draw the centre cell and its leaves into build/layout.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"any of {' '.join(CELLS)}")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.cells if name not in CELLS]
    if unknown:
        parser.error(f"no such cell: {' '.join(unknown)}")

    BUILD.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        kit = Kit(library, BUILD / "pcells")
        top = CELLS[name](library, kit)
        path = BUILD / f"{name}.gds"
        library.write_gds(str(path))
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"{name}: {path.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
