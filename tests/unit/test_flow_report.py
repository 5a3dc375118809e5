# ----------------------------------------------------------------------------
# test_flow_report.py   Figures of the sequencer's flow script
# ----------------------------------------------------------------------------

import contextlib
import io
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from report import ReportError, drc_count, figures, main, timing  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def judged(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


class DrcCount(unittest.TestCase):

    def test_empty_report_is_clean(self):
        self.assertEqual(drc_count(""), 0)

    def test_markers_counted(self):
        self.assertEqual(drc_count(case("flow_drc_two.rpt")), 2)

    def test_unknown_line_fails(self):
        with self.assertRaises(ReportError):
            drc_count(case("flow_drc_garbled.rpt"))


class CornerTiming(unittest.TestCase):

    def test_known_answer(self):
        slow = timing(case("flow_timing_slow.log"), "slow")
        self.assertEqual(slow.setup_ns, 1.2162)
        self.assertEqual(slow.hold_ns, 0.3589)
        self.assertEqual(slow.worst_ns, 0.3589)
        self.assertEqual(slow.antenna_nets, 0)

    def test_negative_setup_is_worst(self):
        slow = timing(case("flow_timing_setup_worse.log"), "slow")
        self.assertEqual(slow.setup_ns, -0.247)
        self.assertEqual(slow.worst_ns, -0.247)
        self.assertEqual(slow.antenna_nets, 2)

    def test_log_of_other_corner_fails(self):
        with self.assertRaises(ReportError):
            timing(case("flow_timing_slow.log"), "fast")

    def test_unconstrained_fails(self):
        with self.assertRaises(ReportError):
            timing(case("flow_timing_unconstrained.log"), "fast")

    def test_missing_hold_fails(self):
        with self.assertRaises(ReportError):
            timing(case("flow_timing_no_hold.log"), "fast")

    def test_repeated_slack_fails(self):
        text = case("flow_timing_fast.log") + "worst slack min 0.5000\n"
        with self.assertRaises(ReportError):
            timing(text, "fast")

    def test_missing_antenna_check_fails(self):
        text = case("flow_timing_fast.log").replace("[INFO ANT-0002]", "[INFO ANT-0003]")
        with self.assertRaises(ReportError):
            timing(text, "fast")


class Figures(unittest.TestCase):

    def setUp(self):
        self.slow = case("flow_timing_slow.log")
        self.fast = case("flow_timing_fast.log")
        # slow corner with a setup miss and two antenna nets, as a fast log
        self.failing_fast = case("flow_timing_setup_worse.log").replace(
            "figure corner slow", "figure corner fast")

    def test_known_answer(self):
        lines = figures("", {"slow": self.slow, "fast": self.fast})
        self.assertEqual(judged(lines), {
            "violations": "0", "slow_slack_ns": "0.3589", "fast_slack_ns": "0.1195"})
        self.assertIn("slow setup slack 1.2162 ns", lines)
        self.assertIn("fast hold slack 0.1195 ns", lines)
        self.assertIn("cells 281, cell area 3627.0 um2, die 133.25 by 133.25 um", lines)
        self.assertEqual(len(judged(lines)), 3)

    def test_markers_and_antennas_add(self):
        lines = figures(case("flow_drc_two.rpt"), {"slow": self.slow, "fast": self.failing_fast})
        self.assertEqual(judged(lines)["violations"], "4")
        self.assertEqual(judged(lines)["fast_slack_ns"], "-0.2470")

    def test_antennas_worst_of_either_corner(self):
        slow_failing = case("flow_timing_setup_worse.log")
        lines = figures("", {"slow": slow_failing, "fast": self.fast})
        self.assertEqual(judged(lines)["violations"], "2")
        self.assertEqual(judged(lines)["slow_slack_ns"], "-0.2470")
        lines = figures("", {"slow": self.slow, "fast": self.failing_fast})
        self.assertEqual(judged(lines)["violations"], "2")
        self.assertEqual(judged(lines)["slow_slack_ns"], "0.3589")

    def test_missing_design_figures_fail(self):
        slow = self.slow.replace("figure cells 281\n", "")
        with self.assertRaises(ReportError):
            figures("", {"slow": slow, "fast": self.fast})


class CommandLine(unittest.TestCase):

    def run_main(self, drc, slow, fast):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = main(["--drc", str(drc), "--slow", str(slow), "--fast", str(fast)])
        return status, output.getvalue(), errors.getvalue()

    def test_prints_judged_lines(self):
        status, output, _ = self.run_main(CASES / "flow_drc_two.rpt",
                                          CASES / "flow_timing_slow.log",
                                          CASES / "flow_timing_fast.log")
        self.assertEqual(status, 0)
        self.assertIn("violations = 2\n", output)

    def test_missing_report_fails_silently_on_stdout(self):
        status, output, errors = self.run_main(CASES / "flow_drc_missing.rpt",
                                               CASES / "flow_timing_slow.log",
                                               CASES / "flow_timing_fast.log")
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertIn("flow_drc_missing.rpt", errors)

    def test_garbled_timing_fails_silently_on_stdout(self):
        status, output, _ = self.run_main(CASES / "flow_drc_two.rpt",
                                          CASES / "flow_timing_slow.log",
                                          CASES / "flow_timing_no_hold.log")
        self.assertEqual(status, 1)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
