#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot.py   Typical-corner sizing tables as one figure
# ----------------------------------------------------------------------------

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import spice

OUTPUT = spice.ROOT / "doc" / "sizing_tables.png"


def main():
    path = spice.BUILD / "tables.json"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run sizing/tables.py first")
    tables = json.loads(path.read_text())
    typical = tables["corners"]["tt"]
    figure, axes = plt.subplots(2, 2, figsize=(9, 7))

    # device tables
    panels = [("gm_id", "gm/ID (1/V)", False), ("id_per_w", "ID/W (A/um)", True),
              ("gm_gds", "gm/gds", True)]
    for axis, (key, label, logarithmic) in zip(axes.flat, panels):
        for kind, style in (("nmos", "-"), ("pmos", "--")):
            vgs = typical[kind]["vgs"]
            for index, length in enumerate(tables["lengths"]):
                row = typical[kind][f"{length:g}"]
                axis.plot(vgs, row[key], style, color=f"C{index}",
                          label=f"L {length:g} um" if kind == "nmos" else None)
        axis.set_xlabel("|VGS| (V), |VDS| = 0.6 V")
        axis.set_ylabel(label)
        if logarithmic:
            axis.set_yscale("log")
        axis.grid(True, alpha=0.3)
    axes[0, 0].legend(fontsize=7, title="nMOS solid, pMOS dashed", title_fontsize=7)

    # inverter delay, node-like falling input
    axis = axes[1, 1]
    rows = [row for row in typical["inverter"] if row["input"] == "fall"]
    for index, ramp in enumerate(sorted({row["ramp_ns"] for row in rows})):
        for wn, style in ((0.5, ":"), (2.0, "-")):
            chosen = [row for row in rows if row["ramp_ns"] == ramp and row["wn_um"] == wn]
            axis.plot([row["load_ff"] for row in chosen], [row["delay_ps"] for row in chosen],
                      style, marker="o", markersize=3, color=f"C{index}",
                      label=f"ramp {ramp:g} ns, Wn {wn:g} um")
    axis.set_xlabel("load (fF)")
    axis.set_ylabel("delay, input falling (ps)")
    axis.legend(fontsize=6)
    axis.grid(True, alpha=0.3)

    figure.suptitle("SG13G2 lv devices, tt 1.2 V 27 C")
    figure.tight_layout()
    OUTPUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUTPUT, dpi=72)
    print(f"figure written to {OUTPUT.relative_to(spice.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
