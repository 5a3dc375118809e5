#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# frontend.py   Discharge branch against the timing and matching budgets
# ----------------------------------------------------------------------------

import json
import math
import sys

import numpy as np

import branch
import spice

# ----------------------------------------------------------------------------
# Budgets and kit matching figures
# ----------------------------------------------------------------------------

BUDGET_SLOW_NS = 23.0
BUDGET_PS_PER_MV = 5.0
BUDGET_SIGMA_MV = 2.5

# threshold mV um, current factor % um, fixed width and length errors nm
MATCHING = {
    "nmos": dict(vt=3.9, beta=0.5, dw=4.0, dl=2.0),
    "pmos": dict(vt=2.2, beta=0.33, dw=4.0, dl=2.0),
}
CAP_MATCHING = 1.0          # % um

LOW_PIXEL = 0.70
HIGH_PIXEL = 1.20
STEP = 0.01

# slow process at both supply and both temperature extremes
SLOW_CASES = [("slow", 1.08), ("slow", 1.32), ("ss_hot", 1.08), ("ss_hot", 1.32)]
SLOW_NAMES = {"slow": "-20 C", "ss_hot": "85 C"}


def load_tables():
    path = spice.BUILD / "tables.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run sizing/tables.py first")
    return json.loads(path.read_text())


# ----------------------------------------------------------------------------
# Device figures from the tables
# ----------------------------------------------------------------------------

def device_row(table, kind, length):
    key = f"{length:g}"
    if key not in table[kind]:
        raise KeyError(f"L = {key} um is not in the {kind} table: run sizing/tables.py again")
    return np.array(table[kind]["vgs"]), {name: np.array(row) for name, row in table[kind][key].items()}


def pmos_current(table, device, vgs, vds):
    """Drain current from the W = 1 um table, corrected from |VDS| = 0.6 V by gds/ID.

    Below the table's lowest gate drive the current is taken as zero.
    """
    grid, row = device_row(table, "pmos", device["length"])
    current = np.interp(vgs, grid, row["id_per_w"], left=0.0)
    return device["width"] * current * (1 + np.interp(vgs, grid, row["gds_id"]) * (vds - 0.6))


def gm_id_at_current(table, kind, device, current):
    """gm/ID at the table's gate drive for this current density, which absorbs
    the body effect of a device whose source is off ground."""
    _, row = device_row(table, kind, device["length"])
    density = current / device["width"]
    if not row["id_per_w"][0] <= density <= row["id_per_w"][-1]:
        raise ValueError(f"{kind} current density {density:.3g} A/um is outside the table")
    return float(np.interp(density, row["id_per_w"], row["gm_id"]))


def gate_charge(table, device, vdd, vtrip):
    """Charge the threshold pMOS gate gives back as the node falls from VDD to the trip."""
    charge = table["charge"]
    levels = np.array(charge["gate_v"])
    table_vdd = table["setting"]["vdd"]
    # the pMOS table was taken with its source on the corner's own supply
    q_p = np.interp([table_vdd, vtrip - vdd + table_vdd], levels, charge["gate_q_p_per_um2"])
    return device["width"] * device["length"] * (q_p[0] - q_p[1])


def mismatch(kind, device, gm_id):
    """Gate-referred sigma in V: threshold, then current factor and fixed W and L errors."""
    figure = MATCHING[kind]
    area = device["width"] * device["length"]
    relative = math.sqrt((figure["beta"] / 100) ** 2 / area
                         + (figure["dw"] * 1e-3 / device["width"]) ** 2
                         + (figure["dl"] * 1e-3 / device["length"]) ** 2)
    return math.hypot(figure["vt"] * 1e-3 / math.sqrt(area), relative / gm_id)


def interpolate(grid_x, grid_y, values, x, y):
    by_y = [np.interp(x, grid_x, row) for row in values]
    return np.interp(y, grid_y, by_y)


# ----------------------------------------------------------------------------
# Branch figures
# ----------------------------------------------------------------------------

class Branch:
    def __init__(self, table, design, stack, vdd):
        key = branch.stack_key(stack, design)
        by_gate = table["stacks"].get(f"{vdd:.2f}", {})
        if key not in by_gate:
            raise KeyError(f"branch {key} at {vdd:.2f} V is not in the tables: run sizing/tables.py again")
        self.table, self.design, self.stack, self.vdd = table, design, stack, vdd
        self.current = np.array(by_gate[key]["current"])
        self.drain_level = np.array(by_gate[key]["drain"])
        self.pixel_current = np.array(table["stacks"]["pixel"][key])
        self.vgs = np.array(table["stacks"]["vgs"])
        self.vds = np.array(table["stacks"]["vds"])
        if not (self.vds[0] <= 0.4 and vdd <= self.vds[-1]):
            raise ValueError("node swing outside the stack table")

        charge = table["charge"]
        node_cap = design["node_cap"]
        self.cap_node = charge["cmim_per_um2"] * node_cap["width"] * node_cap["length"]
        self.cap_sense = np.interp(vdd / 2, charge["gate_v"], charge["sense_q"]) / (vdd / 2)

    def branch_current(self, pixel, node):
        return interpolate(self.vgs, self.vds, self.current, pixel, node)

    def drain(self, pixel, node):
        return interpolate(self.vgs, self.vds, self.drain_level, pixel, node)

    def node_cap(self, vtrip):
        """cap_cmim plus the threshold pMOS gate over the swing."""
        gate = gate_charge(self.table, self.design["trip"], self.vdd, vtrip)
        return self.cap_node + gate / (self.vdd - vtrip)

    def trip(self, pixel):
        """Node voltage at which the threshold pMOS has put VDD/2 on sense.

        The node falls at I/C, so the pMOS charges sense by
        Q(v) = C integral from v to VDD of Ip(VDD - u) / I(u) du.
        """
        nodes = np.linspace(self.vdd, self.vds[0], 400)
        drive = pmos_current(self.table, self.design["trip"], self.vdd - nodes, 0.75 * self.vdd)
        ratio = drive / self.branch_current(pixel, nodes)
        steps = (ratio[1:] + ratio[:-1]) / 2 * -np.diff(nodes)
        integral = np.concatenate([[0.0], np.cumsum(steps)])
        target = self.cap_sense * self.vdd / 2
        cap = self.cap_node
        for _ in range(3):
            if cap * integral[-1] < target:
                raise ValueError(f"no trip above {self.vds[0]:.2f} V at pixel {pixel:.3f} V")
            vtrip = float(np.interp(target, cap * integral, nodes))
            cap = self.node_cap(vtrip)
        return vtrip, cap

    def crossing(self, pixel):
        """t = C (VDD - Vtrip) / I, with I averaged over the node's fall."""
        vtrip, cap = self.trip(pixel)
        nodes = np.linspace(vtrip, self.vdd, 41)
        inverse = 1 / self.branch_current(pixel, nodes)
        return cap * np.sum((inverse[1:] + inverse[:-1]) / 2 * np.diff(nodes))

    def slope(self, pixel):
        """Arrival time per pixel volt, which is t gm/ID."""
        return (self.crossing(pixel - STEP) - self.crossing(pixel + STEP)) / (2 * STEP)

    def cascode_gain(self, pixel, drain):
        """gds/gm of the pixel segments at the held drain."""
        gm = np.gradient(self.pixel_current, self.vgs, axis=1)
        gds = np.gradient(self.pixel_current, self.vds, axis=0)
        return float(interpolate(self.vgs, self.vds, gds / gm, pixel, drain))

    def sigma(self, pixel):
        """Mismatch of one branch referred to the pixel, by term, in mV."""
        segments, width, length = self.stack
        lead = self.slope(pixel)
        gm_id = lead / self.crossing(pixel)
        vtrip, cap = self.trip(pixel)
        current = float(self.branch_current(pixel, vtrip))
        area = segments * width * length
        nmos = MATCHING["nmos"]
        terms = {
            "threshold": nmos["vt"] / math.sqrt(area),
            "current factor": nmos["beta"] / 100 / math.sqrt(area) / gm_id * 1e3,
            "width error": nmos["dw"] * 1e-3 / width / math.sqrt(segments) / gm_id * 1e3,
            "length error": nmos["dl"] * 1e-3 / length / math.sqrt(segments) / gm_id * 1e3,
        }

        # cascode gate-source error moves the held drain one for one
        drain = float(self.drain(pixel, (vtrip + self.vdd) / 2))
        cascode = self.design["cascode"]
        gate_source = mismatch("nmos", cascode, gm_id_at_current(self.table, "nmos", cascode, current))
        terms["cascode"] = gate_source * self.cascode_gain(pixel, drain) * 1e3

        # trip shift, referred through the node slope at the trip
        trip = self.design["trip"]
        grid, row = device_row(self.table, "pmos", trip["length"])
        trip_sigma = mismatch("pmos", trip, np.interp(self.vdd - vtrip, grid, row["gm_id"]))
        terms["trip pMOS"] = trip_sigma * cap / current / lead * 1e3

        node_cap = self.design["node_cap"]
        share = self.cap_node / cap
        cap_area = node_cap["width"] * node_cap["length"]
        terms["node capacitor"] = CAP_MATCHING / 100 / math.sqrt(cap_area) * share / gm_id * 1e3
        terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
        return terms


# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

def evaluate(tables, design, stack):
    corners = tables["corners"]
    slow = []
    for corner, vdd in SLOW_CASES:
        slow.append((Branch(corners[corner], design, stack, vdd).crossing(LOW_PIXEL), corner, vdd))
    worst = max(slow)
    typical = Branch(corners["tt"], design, stack, 1.2)
    vtrip, cap = typical.trip(HIGH_PIXEL)
    drain = float(typical.drain(HIGH_PIXEL, (vtrip + 1.2) / 2))
    result = {
        "stack": stack,
        "area": stack[0] * stack[1] * stack[2],
        "slow_ns": worst[0] * 1e9,
        "slow_case": f"ss {worst[2]:.2f} V {SLOW_NAMES[worst[1]]}",
        "typical_low_ns": typical.crossing(LOW_PIXEL) * 1e9,
        "typical_high_ns": typical.crossing(HIGH_PIXEL) * 1e9,
        "ps_per_mv": typical.slope(HIGH_PIXEL) * 1e12 * 1e-3,
        "sigma_tt": typical.sigma(HIGH_PIXEL),
        "sigma_slow": Branch(corners["slow"], design, stack, 1.08).sigma(HIGH_PIXEL),
        "vtrip": vtrip,
        "vtrip_low": typical.trip(LOW_PIXEL)[0],
        "cap_ff": cap * 1e15,
        "cap_node_ff": typical.cap_node * 1e15,
        "cap_sense_ff": typical.cap_sense * 1e15,
        "drain": drain,
        "cascode_gain": typical.cascode_gain(HIGH_PIXEL, drain),
    }
    worst_branch = Branch(corners[worst[1]], design, stack, worst[2])
    result["slow_vtrip"] = worst_branch.trip(LOW_PIXEL)[0]
    result["slow_drain"] = float(worst_branch.drain(LOW_PIXEL, (result["slow_vtrip"] + worst[2]) / 2))
    result["meets"] = bool(result["slow_ns"] <= BUDGET_SLOW_NS
                           and result["ps_per_mv"] >= BUDGET_PS_PER_MV
                           and max(result["sigma_tt"]["total"],
                                   result["sigma_slow"]["total"]) <= BUDGET_SIGMA_MV)
    return result


def main():
    tables = load_tables()
    design = branch.read_frontend()
    own = (design["segments"], design["width"], design["length"])
    rows = [evaluate(tables, design, own)]
    rows += [evaluate(tables, design, stack) for stack in branch.CANDIDATES if stack != own]

    # design
    own_row = rows[0]
    cascode, stop, trip = design["cascode"], design["stop"], design["trip"]
    node_cap, pixel_cap = design["node_cap"], design["pixel_cap"]
    switch = f"stop {stop['width']:g}/{stop['length']:g} um" if stop else "stop through the cascode gate"
    print(f"design: pixel nMOS {own[0]} x {own[1]:g}/{own[2]:g} um, cascode "
          f"{cascode['width']:g}/{cascode['length']:g} um, {switch}, "
          f"threshold pMOS {trip['width']:g}/{trip['length']:g} um")
    print(f"        node cap_cmim {node_cap['width']:g} x {node_cap['length']:g} um, pixel cap_cmim "
          f"{pixel_cap['width']:g} x {pixel_cap['length']:g} um (line lift not modelled, pixel stiff)")
    if design["unmodelled"]:
        print(f"not modelled: {', '.join(design['unmodelled'])}")
    print(f"trip: node voltage at which the threshold pMOS, as the node falls at I/C, "
          f"has charged sense ({own_row['cap_sense_ff']:.1f} fF) to VDD/2")
    print(f"typical: trip {own_row['vtrip']:.3f} V at 1.2 V, {own_row['vtrip_low']:.3f} V at 0.7 V; "
          f"node {own_row['cap_ff']:.1f} fF ({own_row['cap_node_ff']:.1f} fF cap_cmim, the rest "
          f"threshold pMOS gate; junctions left out)")
    print(f"typical: held drain {own_row['drain']:.3f} V, cascode gain gds/gm {own_row['cascode_gain']:.3f} "
          f"at 1.2 V")
    print(f"typical: t(0.7 V) {own_row['typical_low_ns']:.2f} ns, t(1.2 V) {own_row['typical_high_ns']:.2f} ns, "
          f"{own_row['ps_per_mv']:.2f} ps/mV at 1.2 V")
    print(f"slowest: t(0.7 V) {own_row['slow_ns']:.2f} ns at {own_row['slow_case']}, "
          f"trip {own_row['slow_vtrip']:.3f} V, drain {own_row['slow_drain']:.3f} V")
    print()

    # mismatch
    print("mismatch of one branch at 1.2 V, referred to the pixel (mV)")
    print(f"  {'term':16} {'tt':>6} {'slow':>6}")
    for term in own_row["sigma_tt"]:
        print(f"  {term:16} {own_row['sigma_tt'][term]:6.2f} {own_row['sigma_slow'][term]:6.2f}")
    print(f"  {'total in ps':16} {own_row['sigma_tt']['total'] * own_row['ps_per_mv']:6.1f}")
    print()

    # candidates
    print(f"budgets: t(0.7 V) <= {BUDGET_SLOW_NS:g} ns at the slowest ss case, "
          f"t gm/ID >= {BUDGET_PS_PER_MV:g} ps/mV at tt 1.2 V, sigma <= {BUDGET_SIGMA_MV:g} mV")
    header = (f"{'pixel nMOS':16} {'area um2':>8} {'t(0.7) ns':>9} {'slowest case':>16} "
              f"{'ps/mV':>6} {'sigma tt':>8} {'slow':>6}  verdict")
    print(header)
    print("-" * len(header))
    for row in rows:
        segments, width, length = row["stack"]
        name = f"{segments} x {width:g}/{length:g}"
        if row is own_row:
            name += " *"
        print(f"{name:16} {row['area']:8.2f} {row['slow_ns']:9.2f} {row['slow_case']:>16} "
              f"{row['ps_per_mv']:6.2f} {row['sigma_tt']['total']:8.2f} "
              f"{row['sigma_slow']['total']:6.2f}  {'meets' if row['meets'] else 'fails'}")
    print("* the design in cells/frontend.spice")

    output = spice.BUILD / "frontend.json"
    output.write_text(json.dumps({"design": design, "rows": rows}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
