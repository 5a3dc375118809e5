# ----------------------------------------------------------------------------
# test_mismatch_split.py   Decision parts, group copies and their summary
# ----------------------------------------------------------------------------

import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import mismatch_split as split  # noqa: E402
import mismatch_split_summary as summary  # noqa: E402

NETLIST = (ROOT / "tests" / "cases" / "mismatch_split_frontend.spice").read_text()

EXPECTED_GROUPS = {
    "X0": "buffers", "X1": "pixel", "X2": "pixel", "X3": "cascode", "X4": "stop",
    "X5": "threshold", "X6": "threshold", "X7": "first_buffer", "X8": "first_buffer",
    "X9": "latch", "X10": "latch", "X11": "latch", "X12": "latch", "X13": "buffers",
    "X14": "buffers", "X15": "precharge", "X16": "test", "X17": "capacitors", "X18": "capacitors",
}


# ----------------------------------------------------------------------------
# Decision parts
# ----------------------------------------------------------------------------

def race():
    """Crossing times (ns): neighbour 3 earliest at 5.90, neighbour 6 latest at 6.10.

    OR path 0.30 against a 0.25 replica, AND path 0.35 against a 0.38 replica.
    """
    times = {f"a{k}": 6.00 for k in range(1, 9)}
    times.update({"a0": 6.02, "a3": 5.90, "a6": 6.10,
                  "first": 6.20, "centre_first": 6.27, "last": 6.45, "centre_last": 6.40})
    return times


class DecisionParts(unittest.TestCase):

    def check(self, parts):
        self.assertAlmostEqual(parts["front_max"], -0.12)
        self.assertAlmostEqual(parts["detector_max"], 0.05)
        self.assertAlmostEqual(parts["decision_max"], -0.07)
        self.assertAlmostEqual(parts["front_min"], -0.08)
        self.assertAlmostEqual(parts["detector_min"], 0.03)
        self.assertAlmostEqual(parts["decision_min"], -0.05)

    def test_known_parts(self):
        self.check(split.decision_parts(race()))

    def test_parts_add_up(self):
        times = race()
        times.update({"a1": 5.93, "a8": 6.07, "a0": 5.97, "first": 6.31, "last": 6.41})
        parts = split.decision_parts(times)
        for kind in ("max", "min"):
            self.assertAlmostEqual(parts[f"front_{kind}"] + parts[f"detector_{kind}"], parts[f"decision_{kind}"])

    def test_earliest_and_latest_in_any_position(self):
        for early, late in ((3, 6), (6, 3), (1, 8), (8, 1)):
            times = race()
            times.update({"a3": 6.00, "a6": 6.00, f"a{early}": 5.90, f"a{late}": 6.10})
            self.check(split.decision_parts(times))

    def test_arrival_spread(self):
        times = race()
        times.update({f"a{k}": 6.00 for k in range(9)})
        times.update({"a2": 5.97, "a5": 6.03})
        self.assertAlmostEqual(split.arrival_spread(times), math.sqrt(2 * 0.03 ** 2 / 8))

    def test_missing_time_fails(self):
        times = race()
        del times["centre_last"]
        with self.assertRaises(KeyError):
            split.decision_parts(times)

    def test_unread_time_fails(self):
        times = race()
        times["a4"] = math.nan
        with self.assertRaises(fit.FitError):
            split.decision_parts(times)


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

def devices(lines, subckt):
    """{name: words} of one subcircuit of the written lines."""
    found, inside = {}, False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif words and words[0] == ".ends":
            inside = False
        elif inside and words:
            found[words[0]] = words
    return found


def quiet(words):
    return "mm_ok=0" in words


class Groups(unittest.TestCase):

    def test_every_device_in_its_group(self):
        for line in split.subckt_body(NETLIST, "frontend")[1:-1]:
            kind, nets = split.element(line)
            name = line.split()[0]
            if kind == "mim":
                self.assertEqual(EXPECTED_GROUPS[name], "capacitors")
            elif kind == "mos":
                self.assertEqual(split.mos_group(nets[0], nets[1], nets[2]), EXPECTED_GROUPS[name], name)

    def test_drain_and_source_either_way(self):
        self.assertEqual(split.mos_group("drain", "falling", "cascode"), "stop")
        self.assertEqual(split.mos_group("vdd", "node", "sense"), "threshold")
        self.assertEqual(split.mos_group("sense", "node", "vdd"), "threshold")

    def test_stop_through_the_cascode_gate(self):
        self.assertEqual(split.mos_group("node", "enable", "drain"), "cascode")
        self.assertEqual(split.mos_group("enable_n", "evaluate", "middle"), "stop")
        self.assertEqual(split.mos_group("vss", "falling", "middle"), "stop")
        self.assertEqual(split.mos_group("enable", "enable_n", "vdd"), "stop")
        self.assertEqual(split.mos_group("arrival", "falling", "vdd"), "buffers")

    def test_counts(self):
        _, counts = split.frontend_copies(NETLIST)
        self.assertEqual(counts["pixel"], 2)
        self.assertEqual(counts["latch"], 4)
        self.assertEqual(counts["buffers"], 3)
        self.assertEqual(sum(counts.values()), len(EXPECTED_GROUPS))


class Copies(unittest.TestCase):

    def setUp(self):
        self.lines, _ = split.frontend_copies(NETLIST)

    def test_one_group_keeps_its_mismatch(self):
        for group in split.GROUPS:
            copy = devices(self.lines, f"frontend_{group}")
            for name, expected in EXPECTED_GROUPS.items():
                self.assertEqual(quiet(copy[name]), expected != group, f"{group}: {name}")

    def test_wiring_untouched(self):
        copy = devices(self.lines, "frontend_stop")
        self.assertEqual(copy["Cw0"], ["Cw0", "arrival", "falling", "1.07151e-15"])

    def test_all_and_none(self):
        mismatched = devices(self.lines, "frontend_all")
        unmatched = devices(self.lines, "frontend_none")
        for name in EXPECTED_GROUPS:
            self.assertFalse(quiet(mismatched[name]), name)
            self.assertTrue(quiet(unmatched[name]), name)

    def test_written_switch_replaced(self):
        words = devices(self.lines, "frontend_pixel")["X6"]
        self.assertNotIn("mm_ok=1", words)
        self.assertEqual(words.count("mm_ok=0"), 1)
        self.assertIn("mm_ok=1", devices(self.lines, "frontend_threshold")["X6"])

    def test_ports_kept(self):
        self.assertIn(".subckt frontend_test vdd vss pixel precharge_n evaluate force arrival", self.lines)

    def test_quiet_control(self):
        lines = split.split_copy(NETLIST, "control", "control_quiet", lambda kind, nets: False)
        copy = devices(lines, "control_quiet")
        self.assertTrue(quiet(copy["xmp_pre"]) and quiet(copy["xmn_pre"]))
        self.assertEqual(copy["c_hold"], ["c_hold", "hold", "vss", "2f"])


class Refusals(unittest.TestCase):

    def test_short_mos_line_fails(self):
        with self.assertRaises(split.SplitError):
            split.frontend_copies(NETLIST.replace("X4 cascode falling drain vss", "X4 cascode falling vss"))

    def test_unknown_element_fails(self):
        with self.assertRaises(split.SplitError):
            split.frontend_copies(NETLIST.replace("Cw0 arrival", "L0 arrival"))

    def test_unknown_model_fails(self):
        with self.assertRaises(split.SplitError):
            split.frontend_copies(NETLIST.replace("X16 vss force node vss sg13_lv_nmos",
                                                  "X16 vss force node vss nokit_nmos"))

    def test_device_outside_every_group_fails(self):
        with self.assertRaises(split.SplitError):
            split.frontend_copies(NETLIST.replace("X16 vss force node", "X16 vss hold node"))

    def test_empty_group_fails(self):
        text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("X16 "))
        with self.assertRaises(split.SplitError):
            split.frontend_copies(text)

    def test_unclosed_subckt_fails(self):
        with self.assertRaises(split.SplitError):
            split.frontend_copies(NETLIST.replace(".ends frontend", ""))

    def test_missing_subckt_fails(self):
        with self.assertRaises(split.SplitError):
            split.split_copy(NETLIST, "mutex", "mutex_quiet", lambda kind, nets: False)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def figures(**changes):
    values = {name: 0.0 for name in summary.FIGURES}
    values.update({"lead_ps_per_mv": 5.0, "crossing_ns": 6.03, "cpu_s": 40.0})
    values.update(changes)
    return values


def log(values):
    lines = ["fixture: lead 5.000 ps/mV", "race1: first - centre_first +1.00 ps (centre)"]
    return "\n".join(lines + [f"{name} = {value:.4f}" for name, value in values.items()]) + "\n"


def write_samples(folder, corner, samples):
    for index, values in enumerate(samples, start=1):
        path = Path(folder) / f"{corner}_sample_{index}"
        path.mkdir()
        (path / "command.log").write_text(values if isinstance(values, str) else log(values))


def row(rows, section, label):
    return next(item for item in rows if item[0] == section and item[1] == label)


class Summary(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_known_sigma(self):
        self.assertAlmostEqual(summary.sigma([2, 4, 4, 4, 5, 5, 7, 9]), math.sqrt(32 / 7))

    def test_known_parts(self):
        # front ends 10 and 16 ps, arbiter 1 and -2 ps, at 5 and 3 ps/mV
        samples = [figures(front_max_ps=10.0, decision_max_ps=10.0, mutex_max_ps=1.0, branch_stop_ps=2.0,
                           branch_pixel_ps=1.0, lead_ps_per_mv=5.0),
                   figures(front_max_ps=16.0, decision_max_ps=18.0, mutex_max_ps=-2.0, branch_stop_ps=6.0,
                           branch_pixel_ps=4.0, lead_ps_per_mv=3.0)]
        write_samples(self.folder.name, "tt", samples)
        rows, totals = summary.summarise(summary.read_samples(self.folder.name)["tt"])
        self.assertEqual(totals["samples"], 2)
        self.assertAlmostEqual(totals["lead_ps_per_mv"], 4.0)
        self.assertAlmostEqual(totals["cpu_s"], 80.0)

        title = "decision at the maximum"
        front = row(rows, title, "front ends")
        self.assertAlmostEqual(front[2], 6 / math.sqrt(2))
        self.assertAlmostEqual(front[3], 6 / math.sqrt(2) / 4.0)
        self.assertAlmostEqual(front[4], 13.0)
        self.assertAlmostEqual(row(rows, title, "arbiter (mutex leaf)")[2], 3 / math.sqrt(2))
        whole = row(rows, title, "whole decision")
        self.assertAlmostEqual(whole[2], math.hypot(8, 3) / math.sqrt(2))
        self.assertAlmostEqual(whole[4], 14.0 - (-0.5))

        group = "branch by device group"
        self.assertAlmostEqual(row(rows, group, "stop switch")[2], 4 / math.sqrt(2))
        self.assertAlmostEqual(row(rows, group, "root sum of the groups")[2], 5 / math.sqrt(2))

    def test_pooled_arrival_spread(self):
        write_samples(self.folder.name, "tt", [figures(arrival_spread_ps=30.0), figures(arrival_spread_ps=40.0)])
        rows, _ = summary.summarise(summary.read_samples(self.folder.name)["tt"])
        self.assertAlmostEqual(row(rows, "branch by device group", "nine tile arrivals, pooled")[2],
                               math.sqrt(1250))

    def test_corners_apart(self):
        write_samples(self.folder.name, "tt", [figures(branch_all_ps=1.0), figures(branch_all_ps=3.0)])
        write_samples(self.folder.name, "slow", [figures(branch_all_ps=1.0), figures(branch_all_ps=7.0)])
        samples = summary.read_samples(self.folder.name)
        self.assertEqual(sorted(samples), ["slow", "tt"])
        tt = row(summary.summarise(samples["tt"])[0], "branch by device group", "every device")
        slow = row(summary.summarise(samples["slow"])[0], "branch by device group", "every device")
        self.assertAlmostEqual(tt[2], math.sqrt(2))
        self.assertAlmostEqual(slow[2], 3 * math.sqrt(2))
        self.assertTrue(summary.report(samples).startswith("tt: 2 samples"))

    def test_missing_figure_fails(self):
        values = figures()
        del values["detector_min_ps"]
        write_samples(self.folder.name, "tt", [figures(), values])
        with self.assertRaises(summary.SummaryError):
            summary.read_samples(self.folder.name)

    def test_garbled_figure_fails(self):
        write_samples(self.folder.name, "tt", [figures(), log(figures()).replace("cpu_s = 40.0000", "cpu_s = 4.0.0")])
        with self.assertRaises(summary.SummaryError):
            summary.read_samples(self.folder.name)

    def test_repeated_figure_fails(self):
        write_samples(self.folder.name, "tt", [figures(), log(figures()) + "mutex_min_ps = 1.0\n"])
        with self.assertRaises(summary.SummaryError):
            summary.read_samples(self.folder.name)

    def test_missing_log_fails(self):
        write_samples(self.folder.name, "tt", [figures(), figures()])
        (Path(self.folder.name) / "tt_sample_2" / "command.log").unlink()
        with self.assertRaises(summary.SummaryError):
            summary.read_samples(self.folder.name)

    def test_no_samples_fails(self):
        with self.assertRaises(summary.SummaryError):
            summary.read_samples(self.folder.name)
        with contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(summary.main([str(Path(self.folder.name) / "absent")]), 1)
        self.assertIn("no sample folders", errors.getvalue())

    def test_one_sample_fails(self):
        write_samples(self.folder.name, "tt", [figures()])
        with self.assertRaises(summary.SummaryError):
            summary.summarise(summary.read_samples(self.folder.name)["tt"])


if __name__ == "__main__":
    unittest.main()
