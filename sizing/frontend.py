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
BUDGET_PS_PER_MV = 7.0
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
# Device currents from the tables
# ----------------------------------------------------------------------------

def device_current(table, kind, width, length, vgs, vds):
    """Drain current from the W = 1 um tables, corrected from VDS = 0.6 V by gds/ID."""
    lengths = [float(value) for value in table[kind] if value != "vgs"]
    grid = np.array(table[kind]["vgs"])
    if not grid[0] <= vgs <= grid[-1]:
        raise ValueError(f"VGS {vgs:.3f} V is outside the {kind} table")

    def at(key):
        row = table[kind][key]
        current = np.interp(vgs, grid, row["id_per_w"])
        return current * (1 + np.interp(vgs, grid, row["gds_id"]) * (vds - 0.6))

    if f"{length:g}" in table[kind]:
        return width * at(f"{length:g}")
    # between tabled lengths, ID L is interpolated in log L
    below = max(value for value in lengths if value < length)
    above = min(value for value in lengths if value > length)
    fraction = math.log(length / below) / math.log(above / below)
    scaled = (1 - fraction) * at(f"{below:g}") * below + fraction * at(f"{above:g}") * above
    return width * scaled / length


def trip_point(table, design, vdd):
    """Input voltage at which the threshold inverter's two currents are equal."""
    def difference(vin):
        i_n = device_current(table, "nmos", design["inverter_wn"], design["inverter_ln"], vin, vin)
        i_p = device_current(table, "pmos", design["inverter_wp"], design["inverter_lp"],
                             vdd - vin, vdd - vin)
        return i_n - i_p

    low, high = 0.3, vdd - 0.3
    if difference(low) >= 0 or difference(high) <= 0:
        raise ValueError(f"no inverter trip point between {low} and {high:.2f} V")
    for _ in range(60):
        middle = (low + high) / 2
        if difference(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def gate_charge(table, design, vdd, vtrip):
    """Charge the inverter gate gives back as the node falls from VDD to the trip."""
    charge = table["charge"]
    levels = np.array(charge["gate_v"])
    table_vdd = table["setting"]["vdd"]
    q_n = np.interp([vdd, vtrip], levels, charge["gate_q_n_per_um2"])
    # the pMOS table was taken with its source on the corner's own supply
    q_p = np.interp([table_vdd, vtrip - vdd + table_vdd], levels, charge["gate_q_p_per_um2"])
    area_n = design["inverter_wn"] * design["inverter_ln"]
    area_p = design["inverter_wp"] * design["inverter_lp"]
    return area_n * (q_n[0] - q_n[1]) + area_p * (q_p[0] - q_p[1])


# ----------------------------------------------------------------------------
# Branch figures
# ----------------------------------------------------------------------------

class Branch:
    def __init__(self, table, design, stack, vdd):
        key = (f"{stack[0]}x{stack[1]:g}x{stack[2]:g}"
               f"+{design['switch_width']:g}/{design['switch_length']:g}")
        by_gate = table["stacks"].get(f"{vdd:.2f}", {})
        if key not in by_gate:
            raise KeyError(f"branch {key} at {vdd:.2f} V is not in the tables: run sizing/tables.py again")
        self.table, self.design, self.stack, self.vdd = table, design, stack, vdd
        self.current = np.array(by_gate[key])
        self.vgs = np.array(table["stacks"]["vgs"])
        self.vds = np.array(table["stacks"]["vds"])
        self.vtrip = trip_point(table, design, vdd)
        self.cap_node = table["charge"]["cmim_per_um2"] * design["cap_width"] * design["cap_length"]
        self.cap = self.cap_node + gate_charge(table, design, vdd, self.vtrip) / (vdd - self.vtrip)

    def stack_current(self, pixel, node):
        by_vds = [np.interp(pixel, self.vgs, row) for row in self.current]
        return np.interp(node, self.vds, by_vds)

    def crossing(self, pixel):
        """t = C (VDD - Vtrip) / I, with I averaged over the node's fall."""
        if not (self.vds[0] <= self.vtrip and self.vdd <= self.vds[-1]):
            raise ValueError("node swing outside the stack table")
        nodes = np.linspace(self.vtrip, self.vdd, 41)
        inverse = 1 / self.stack_current(pixel, nodes)
        return self.cap * np.sum((inverse[1:] + inverse[:-1]) / 2 * np.diff(nodes))

    def slope(self, pixel):
        """Arrival time per pixel volt, which is t gm/ID."""
        return (self.crossing(pixel - STEP) - self.crossing(pixel + STEP)) / (2 * STEP)

    def sigma(self, pixel):
        """Mismatch of one branch referred to the pixel, by term, in mV."""
        segments, width, length = self.stack
        t_gm_id = self.slope(pixel)
        gm_id = t_gm_id / self.crossing(pixel)
        area = segments * width * length
        nmos, pmos = MATCHING["nmos"], MATCHING["pmos"]
        terms = {
            "threshold": nmos["vt"] / math.sqrt(area),
            "current factor": nmos["beta"] / 100 / math.sqrt(area) / gm_id * 1e3,
            "width error": nmos["dw"] * 1e-3 / width / math.sqrt(segments) / gm_id * 1e3,
            "length error": nmos["dl"] * 1e-3 / length / math.sqrt(segments) / gm_id * 1e3,
        }

        # trip shift, referred through the node slope at the trip
        design = self.design
        trip_mv = self.trip_sigma() * 1e3
        node_slope = self.stack_current(pixel, self.vtrip) / self.cap
        terms["inverter trip"] = trip_mv / node_slope / t_gm_id

        cap_area = design["cap_width"] * design["cap_length"]
        share = self.cap_node / self.cap
        terms["capacitor"] = CAP_MATCHING / 100 / math.sqrt(cap_area) * share / gm_id * 1e3
        terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
        return terms

    def trip_sigma(self):
        """Trip-point sigma of the threshold inverter in volts."""
        design, vdd, vtrip = self.design, self.vdd, self.vtrip
        table = self.table
        grid = np.array(table["nmos"]["vgs"])

        def gm_id(kind, length, vgs):
            key = f"{length:g}"
            if key not in table[kind]:
                key = min((k for k in table[kind] if k != "vgs"), key=lambda k: abs(float(k) - length))
            return np.interp(vgs, grid, table[kind][key]["gm_id"])

        a_n = gm_id("nmos", design["inverter_ln"], vtrip)
        a_p = gm_id("pmos", design["inverter_lp"], vdd - vtrip)
        variance = 0.0
        for kind, slope, w, l in (("nmos", a_n, design["inverter_wn"], design["inverter_ln"]),
                                  ("pmos", a_p, design["inverter_wp"], design["inverter_lp"])):
            figure = MATCHING[kind]
            variance += (slope * figure["vt"] * 1e-3 / math.sqrt(w * l)) ** 2
            variance += (figure["beta"] / 100 / math.sqrt(w * l)) ** 2
            variance += (figure["dw"] * 1e-3 / w) ** 2 + (figure["dl"] * 1e-3 / l) ** 2
        return math.sqrt(variance) / (a_n + a_p)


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
    sigma_slow = Branch(corners["slow"], design, stack, 1.08).sigma(HIGH_PIXEL)
    result = {
        "stack": stack,
        "area": stack[0] * stack[1] * stack[2],
        "slow_ns": worst[0] * 1e9,
        "slow_case": f"ss {worst[2]:.2f} V {SLOW_NAMES[worst[1]]}",
        "typical_low_ns": typical.crossing(LOW_PIXEL) * 1e9,
        "typical_high_ns": typical.crossing(HIGH_PIXEL) * 1e9,
        "ps_per_mv": typical.slope(HIGH_PIXEL) * 1e12 * 1e-3,
        "sigma_tt": typical.sigma(HIGH_PIXEL),
        "sigma_slow": sigma_slow,
        "vtrip": float(typical.vtrip),
        "cap_ff": float(typical.cap * 1e15),
    }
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

    own_row = rows[0]
    print(f"design: pixel nMOS {own[0]} x {own[1]:g}/{own[2]:g} um, cap_cmim "
          f"{design['cap_width']:g} x {design['cap_length']:g} um, threshold inverter "
          f"{design['inverter_wp']:g}/{design['inverter_lp']:g} and "
          f"{design['inverter_wn']:g}/{design['inverter_ln']:g} um")
    if design["unmodelled"]:
        print(f"not modelled: {', '.join(design['unmodelled'])}")
    print(f"typical: trip {own_row['vtrip']:.3f} V, node {own_row['cap_ff']:.1f} fF "
          f"(cap_cmim and inverter gate, junctions and wiring left out)")
    print(f"typical t(0.7 V) {own_row['typical_low_ns']:.2f} ns, t(1.2 V) {own_row['typical_high_ns']:.2f} ns")
    print()

    print("mismatch of one branch at 1.2 V, referred to the pixel (mV)")
    terms = list(own_row["sigma_tt"])
    print(f"  {'term':16} {'tt':>6} {'slow':>6}")
    for term in terms:
        print(f"  {term:16} {own_row['sigma_tt'][term]:6.2f} {own_row['sigma_slow'][term]:6.2f}")
    print()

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
