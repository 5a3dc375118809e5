#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py   gm/ID, stack, capacitance and inverter delay tables
# ----------------------------------------------------------------------------

import json
import sys

import numpy as np

import branch
import spice

LENGTHS = [0.13, 0.5, 1.0, 2.0, 8.0]
VGS = (0.15, 1.20, 0.01)
VDS_STEP = 0.01
STACK_VGS = (0.30, 1.30, 0.01)
STACK_VDS = (0.30, 1.35, 0.02)

INVERTER_WN = [0.5, 1.0, 2.0, 4.0]
INVERTER_LOAD_FF = [2, 5, 10, 20]
RAMP_NS = [0.05, 0.5, 5.0, 20.0]
RAMP_START_NS = 1.0

CAP_SIDE = 10.0
GATE_AREA = 1.0
CHARGE_RAMP_NS = 10.0
CHARGE_TOP = 1.35


def grid(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


SWITCH_GATES = [1.08, 1.20, 1.32]


def all_lengths(design):
    """Standard lengths plus the cascode's and the threshold pMOS's own."""
    own = [design["cascode"]["length"], design["trip"]["length"]]
    return sorted(set(LENGTHS + own))


def stack_list(design):
    stacks = list(branch.CANDIDATES)
    own = (design["segments"], design["width"], design["length"])
    if own not in stacks:
        stacks.append(own)
    return stacks


def mos(name, drain, gate, source, bulk, model, width, length, fingers=1):
    line = f"{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u"
    return line + (f" ng={fingers}" if fingers > 1 else "")


def segment_lines(prefix, top, gate, stack):
    segments, width, length = stack
    lines = []
    for j in range(segments):
        drain = top if j == 0 else f"{prefix}_{j}"
        source = "0" if j == segments - 1 else f"{prefix}_{j + 1}"
        lines.append(mos(f"x{prefix}_{j}", drain, gate, source, 0, branch.NMOS, width, length))
    return lines


def sense_lines(design):
    """Devices on sense, with the other nets at their levels just before the trip.

    The node and every net driven by a sense gate sit at VDD, every other net
    at 0 V.
    """
    nets = design["nets"]
    driven = {d[1][0] for d in design["sense_devices"] if d[1][1] == nets["sense"]}
    level = {nets["sense"]: "sense", nets["vdd"]: "vdd", nets["node"]: "vdd"}
    level.update({net: "vdd" for net in driven})
    lines = []
    for name, nodes, model, parameters in design["sense_devices"]:
        mapped = " ".join(level.get(net, "0") for net in nodes)
        values = " ".join(f"{key}={value:g}" for key, value in parameters.items())
        lines.append(f"{name} {mapped} {model} {values}")
    lines.append(f"c_sense_wire sense 0 {design['sense_wire_f']:g}")
    return lines


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def device_deck(corner, stacks, design):
    lengths = all_lengths(design)
    cascode, stop = design["cascode"], design["stop"]
    lines = ["* device and stack sweeps", spice.model_lines(corner)]

    # single devices, W = 1 um, VDS = 0.6 V
    lines += ["vgn gn 0 0.6", "vdn dn 0 0.6", "vsp sp 0 0.6", "vdp sp dp 0.6"]
    for k, length in enumerate(lengths):
        lines.append(f"vmn{k} dn dn{k} 0")
        lines.append(mos(f"xn{k}", f"dn{k}", "gn", 0, 0, branch.NMOS, 1, length))
        lines.append(f"vmp{k} dp{k} dp 0")
        lines.append(mos(f"xp{k}", f"dp{k}", 0, "sp", "sp", branch.PMOS, 1, length))

    # branches: cascode (and stop switch, if any) over the series segments
    lines += ["vgs gs 0 0.7", "vds ds 0 0.6", "vsw sw 0 1.2"]
    for k, stack in enumerate(stacks):
        lines.append(f"vmb{k} ds b{k}_n 0")
        lines.append(mos(f"xc{k}", f"b{k}_n", "sw", f"b{k}_c", 0, branch.NMOS,
                         cascode["width"], cascode["length"], cascode["fingers"]))
        if stop:
            lines.append(mos(f"xt{k}", f"b{k}_c", "sw", f"b{k}_0", 0, branch.NMOS,
                             stop["width"], stop["length"], stop["fingers"]))
        else:
            lines.append(f"vt{k} b{k}_c b{k}_0 0")
        lines += segment_lines(f"b{k}", f"b{k}_0", "gs", stack)

    # pixel segments alone, drain on ds
    for k, stack in enumerate(stacks):
        lines.append(f"vmp_s{k} ds p{k}_0 0")
        lines += segment_lines(f"p{k}", f"p{k}_0", "gs", stack)

    start, stop_v, step = VGS
    n_currents = " ".join(f"i(vmn{k})" for k in range(len(lengths)))
    p_currents = " ".join(f"i(vmp{k})" for k in range(len(lengths)))
    b_columns = " ".join(f"i(vmb{k}) v(b{k}_0)" for k in range(len(stacks)))
    s_currents = " ".join(f"i(vmp_s{k})" for k in range(len(stacks)))
    sweep = "dc vgs {} {} {} vds {} {} {}".format(*STACK_VGS, *STACK_VDS)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgn {start} {stop_v} {step} vdn {0.6 - VDS_STEP} {0.6 + VDS_STEP} {VDS_STEP}",
        f"wrdata nmos.txt {n_currents}",
        f"dc vsp {start} {stop_v} {step} vdp {0.6 - VDS_STEP} {0.6 + VDS_STEP} {VDS_STEP}",
        f"wrdata pmos.txt {p_currents}",
        sweep,
        f"wrdata pixel.txt {s_currents}",
    ]
    for gate in SWITCH_GATES:
        lines += [
            f"alter vsw dc = {gate}",
            sweep,
            f"wrdata stacks_{gate * 100:.0f}.txt {b_columns}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_deck(corner, design):
    vdd = spice.CORNERS[corner]["vdd"]
    side = CAP_SIDE
    return "\n".join([
        "* capacitor and gate charge",
        spice.model_lines(corner),
        f"vsupply vdd 0 {vdd}",
        f"vramp ramp 0 pwl(0 0 1n 0 {1 + CHARGE_RAMP_NS}n {CHARGE_TOP})",
        "vmc ramp top 0",
        f"xc top 0 cap_cmim w={side}u l={side}u",
        # gate charge with the output low, as in the threshold inverter; the
        # ramp runs to the highest supply, past this corner's own
        "vmn ramp gn 0",
        "xn 0 gn 0 0 sg13_lv_nmos w=1u l=1u",
        "vmp ramp gp 0",
        "xp 0 gp vdd vdd sg13_lv_pmos w=1u l=1u",
        # the front end's own sense node on the same ramp
        "vms ramp sense 0",
        *sense_lines(design),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {2 + CHARGE_RAMP_NS}n",
        "wrdata charge.txt v(ramp) i(vmc) i(vmn) i(vmp) i(vms)",
        ".endc",
        ".end",
    ]) + "\n"


def inverter_cases(ramps=RAMP_NS):
    for edge in ("fall", "rise"):
        for ramp in ramps:
            for wn in INVERTER_WN:
                for load in INVERTER_LOAD_FF:
                    yield edge, ramp, wn, load


def case_name(edge, ramp, wn, load):
    return f"{edge}_{ramp:g}_{wn:g}_{load}".replace(".", "p")


def inverter_deck(corner, ramp):
    """One deck a ramp, so the slow ramps do not run at the fast ones' steps."""
    vdd = spice.CORNERS[corner]["vdd"]
    start = RAMP_START_NS
    lines = ["* inverter delay from a ramp", spice.model_lines(corner), f"vsupply vdd 0 {vdd}",
             f"vfall in_fall 0 pwl(0 {vdd} {start}n {vdd} {start + ramp}n 0)",
             f"vrise in_rise 0 pwl(0 0 {start}n 0 {start + ramp}n {vdd})"]
    measures = []
    for edge, _, wn, load in inverter_cases([ramp]):
        name = case_name(edge, ramp, wn, load)
        out = f"out_{name}"
        lines.append(f"xp_{name} {out} in_{edge} vdd vdd sg13_lv_pmos w={2 * wn}u l=0.13u")
        lines.append(f"xn_{name} {out} in_{edge} 0 0 sg13_lv_nmos w={wn}u l=0.13u")
        lines.append(f"c_{name} {out} 0 {load}f")
        out_edge = "rise" if edge == "fall" else "fall"
        low, high = (0.1 * vdd, 0.9 * vdd) if out_edge == "rise" else (0.9 * vdd, 0.1 * vdd)
        measures.append(f"meas tran d_{name} trig v(in_{edge}) val={vdd / 2} {edge}=1 "
                        f"targ v({out}) val={vdd / 2} {out_edge}=1")
        measures.append(f"meas tran e_{name} trig v({out}) val={low} {out_edge}=1 "
                        f"targ v({out}) val={high} {out_edge}=1")
    stop = start + ramp + 2
    lines += [".control", "set num_threads=1", f"tran 2p {stop:g}n"] + measures
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def device_table(path, lengths):
    """gm/ID, ID/W and gm/gds at VDS = 0.6 V for each length."""
    data = spice.read_wrdata(path)
    vgs = grid(*VGS)
    table = {"vgs": vgs.tolist()}
    kind = "vmn" if "i(vmn0)" in data else "vmp"
    for k, length in enumerate(lengths):
        current = np.abs(data[f"i({kind}{k})"]).reshape(3, len(vgs))
        low, mid, high = current
        gm = np.gradient(mid, vgs)
        gds = (high - low) / (2 * VDS_STEP)
        if np.any(mid <= 0) or np.any(gds <= 0):
            raise ValueError(f"{path}: non-positive current or gds at L = {length} um")
        table[f"{length:g}"] = {
            "id_per_w": mid.tolist(),
            "gm_id": (gm / mid).tolist(),
            "gm_gds": (gm / gds).tolist(),
            "gds_id": (gds / mid).tolist(),
        }
    return table


def stack_table(folder, stacks, design):
    """Branch current and held drain against pixel and node voltage, for each
    evaluate level, and the pixel segments' current against their own drain."""
    vgs = grid(*STACK_VGS)
    vds = grid(*STACK_VDS)
    shape = (len(vds), len(vgs))
    table = {"vgs": vgs.tolist(), "vds": vds.tolist(), "pixel": {}}

    def positive(values, path, what):
        if values.shape != shape or np.any(values <= 0):
            raise ValueError(f"{path}: non-positive or missing {what}")
        return values.tolist()

    path = folder / "pixel.txt"
    data = spice.read_wrdata(path)
    for k, stack in enumerate(stacks):
        table["pixel"][branch.stack_key(stack, design)] = positive(
            np.abs(data[f"i(vmp_s{k})"]).reshape(shape), path, f"pixel current {k}")

    for gate in SWITCH_GATES:
        path = folder / f"stacks_{gate * 100:.0f}.txt"
        data = spice.read_wrdata(path)
        by_stack = {}
        for k, stack in enumerate(stacks):
            key = branch.stack_key(stack, design)
            by_stack[key] = {
                "current": positive(np.abs(data[f"i(vmb{k})"]).reshape(shape), path, f"current {key}"),
                "drain": positive(data[f"v(b{k}_0)"].reshape(shape), path, f"drain {key}"),
            }
        table[f"{gate:.2f}"] = by_stack
    return table


def charge_table(path):
    data = spice.read_wrdata(path)
    time, ramp = data["time"], data["v(ramp)"]

    def charge(column):
        current = data[column]
        return np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])

    on_ramp = (time >= 1e-9) & (time <= (1 + CHARGE_RAMP_NS) * 1e-9)
    middle = on_ramp & (ramp > 0.05 * CHARGE_TOP) & (ramp < 0.95 * CHARGE_TOP)
    cap = np.polyfit(ramp[middle], charge("i(vmc)")[middle], 1)[0] / CAP_SIDE ** 2
    if not 0.5e-15 < cap < 5e-15:
        raise ValueError(f"{path}: cap_cmim density {cap:.3g} F/um2 is implausible")
    levels = np.round(np.arange(0, CHARGE_TOP + 0.025, 0.05), 4)
    q_n = np.interp(levels, ramp[on_ramp], charge("i(vmn)")[on_ramp]) / GATE_AREA
    q_p = np.interp(levels, ramp[on_ramp], charge("i(vmp)")[on_ramp]) / GATE_AREA
    q_sense = np.interp(levels, ramp[on_ramp], charge("i(vms)")[on_ramp])
    if not 1e-15 < q_sense[levels == 0.6][0] / 0.6 < 100e-15:
        raise ValueError(f"{path}: sense capacitance {q_sense[levels == 0.6][0] / 0.6:.3g} F is implausible")
    return {"cmim_per_um2": cap, "gate_v": levels.tolist(),
            "gate_q_n_per_um2": q_n.tolist(), "gate_q_p_per_um2": q_p.tolist(),
            "sense_q": q_sense.tolist()}


def delay_table(logs):
    names = []
    for case in inverter_cases():
        name = case_name(*case)
        names += [f"d_{name}", f"e_{name}"]
    values = spice.measurements("\n".join(logs), names)
    rows = []
    for case in inverter_cases():
        name = case_name(*case)
        edge, ramp, wn, load = case
        rows.append({"input": edge, "ramp_ns": ramp, "wn_um": wn, "wp_um": 2 * wn,
                     "load_ff": load, "delay_ps": values[f"d_{name}"] * 1e12,
                     "edge_ps": values[f"e_{name}"] * 1e12})
    return rows


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    design = branch.read_frontend()
    stacks = stack_list(design)
    jobs = []
    for corner in spice.CORNERS:
        folder = spice.BUILD / corner
        jobs.append((device_deck(corner, stacks, design), folder / "devices"))
        jobs.append((charge_deck(corner, design), folder / "charge"))
        for k, ramp in enumerate(RAMP_NS):
            jobs.append((inverter_deck(corner, ramp), folder / f"inverter{k}"))
    logs = dict(zip([str(job[1]) for job in jobs], spice.run_all(jobs)))

    lengths = all_lengths(design)
    tables = {"lengths": lengths, "stacks": [list(s) for s in stacks], "corners": {}}
    for corner in spice.CORNERS:
        folder = spice.BUILD / corner
        inverter_logs = [logs[str(folder / f"inverter{k}")] for k in range(len(RAMP_NS))]
        tables["corners"][corner] = {
            "setting": spice.CORNERS[corner],
            "nmos": device_table(folder / "devices" / "nmos.txt", lengths),
            "pmos": device_table(folder / "devices" / "pmos.txt", lengths),
            "stacks": stack_table(folder / "devices", stacks, design),
            "charge": charge_table(folder / "charge" / "charge.txt"),
            "inverter": delay_table(inverter_logs),
        }
    output = spice.BUILD / "tables.json"
    output.write_text(json.dumps(tables))

    # summary
    print(f"{'corner':8} {'L um':>5} {'gm/ID n @0.7':>13} {'gm/ID n @1.2':>13} "
          f"{'ID/W n @1.2 uA':>15} {'gm/gds n @1.2':>14}")
    for corner, table in tables["corners"].items():
        vgs = np.array(table["nmos"]["vgs"])
        for length in lengths:
            row = table["nmos"][f"{length:g}"]
            at = {v: int(np.argmin(np.abs(vgs - v))) for v in (0.7, 1.2)}
            print(f"{corner:8} {length:5g} {row['gm_id'][at[0.7]]:13.2f} {row['gm_id'][at[1.2]]:13.2f} "
                  f"{row['id_per_w'][at[1.2]] * 1e6:15.2f} {row['gm_gds'][at[1.2]]:14.1f}")
    print(f"tables written to {output.relative_to(spice.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
