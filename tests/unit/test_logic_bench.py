# ----------------------------------------------------------------------------
# test_logic_bench.py   Logic bench, reset test and tile model in Icarus
# ----------------------------------------------------------------------------

import contextlib
import hashlib
import io
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"
SEQUENCER = ROOT / "rtl" / "test_sequencer.sv"
MODEL = ROOT / "model" / "monarc_model.sv"
SCORE = ROOT / "model" / "score_tb.sv"
TIMING = CASES / "model_timing_tb.sv"
PARAMS = CASES / "model_typical.params"
SMALL_IMAGE = CASES / "model_small_image.txt"

STEP_ORDER_PATCH = ROOT / "tests" / "faults" / "step_order.patch"
PASS_NOT_RESET_PATCH = CASES / "sequencer_pass_not_reset.patch"
EARLY_SAMPLE_PATCH = CASES / "sequencer_early_sample.patch"

# neighbours 1 to 8 clockwise from north, as (row, column) offsets
NEIGHBOURS = [(-1, 0), (-1, 1), (0, 1), (1, 1), (1, 0), (1, -1), (0, -1), (-1, -1)]


def patched_sequencer(folder, patch):
    """A patched copy of the sequencer, never the product file."""
    copy = Path(folder) / "rtl" / "test_sequencer.sv"
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SEQUENCER, copy)
    result = subprocess.run(["patch", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
                             "-p1", "-d", str(folder), "-i", str(patch)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"patch failed:\n{result.stdout}{result.stderr}")
    return copy


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


def crossing_ns(values, volts):
    softplus = math.log1p(math.exp((volts - values["vt_v"]) / values["slope_v"]))
    return values["t0_ns"] + values["k_ns"] / softplus ** 2


class Folder(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)


# ----------------------------------------------------------------------------
# Logic bench and reset test
# ----------------------------------------------------------------------------

class CleanSequencer(Folder):
    def test_clean_sequencer_has_no_failure(self):
        figures, lines = logic.run(self.folder)
        self.assertEqual(figures, {"failures": 0, "reset_unknowns": 0})
        self.assertIn("logic_bench: run 1 checked 18 of 18 steps, done after 1255.0 ns, pass 1",
                      lines)
        self.assertIn("logic_bench: run 2 checked 18 of 18 steps, done after 1255.0 ns, pass 0",
                      lines)
        self.assertFalse([line for line in lines if line.startswith(("FAILED", "UNKNOWN"))])

    def test_command_prints_both_figures_once(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = logic.main(["--work", str(self.folder)])
        self.assertEqual(status, 0)
        text = output.getvalue()
        self.assertEqual(logic.judged(text, "failures"), 0)
        self.assertEqual(logic.judged(text, "reset_unknowns"), 0)


class PlantedFaults(Folder):
    def test_step_order_fails_the_min_j_steps(self):
        before = hashlib.sha256(SEQUENCER.read_bytes()).hexdigest()
        sequencer = patched_sequencer(self.folder, STEP_ORDER_PATCH)
        figures, lines = logic.run(self.folder, sequencer=sequencer)

        # min 1 to 8 in both runs, and pass low after the clean run
        self.assertEqual(figures, {"failures": 17, "reset_unknowns": 0})
        for run in (1, 2):
            for neighbour in range(1, 9):
                self.assertTrue(any(line.startswith(f"FAILED run {run} step min {neighbour}: phase B")
                                    for line in lines), (run, neighbour))
        self.assertIn("FAILED run 1 step min 3: flags 01, expected 00", lines)
        self.assertIn("FAILED run 1: pass 0 at done, expected 1", lines)
        self.assertFalse([line for line in lines if "step max" in line])
        self.assertEqual(hashlib.sha256(SEQUENCER.read_bytes()).hexdigest(), before)

    def test_early_sample_is_caught_though_the_sequencer_passes(self):
        sequencer = patched_sequencer(self.folder, EARLY_SAMPLE_PATCH)
        figures, lines = logic.run(self.folder, sequencer=sequencer)
        self.assertEqual(figures["failures"], 4)
        self.assertIn("FAILED run 1 step max 6: ctrl fell before the sample point", lines)
        self.assertIn("logic_bench: run 1 checked 18 of 18 steps, done after 1235.0 ns, pass 1",
                      lines)

    def test_pass_left_out_of_reset_is_counted(self):
        sequencer = patched_sequencer(self.folder, PASS_NOT_RESET_PATCH)
        figures, lines = logic.run(self.folder, sequencer=sequencer)
        self.assertEqual(figures["reset_unknowns"], 5)
        self.assertIn("UNKNOWN known in reset: pass bit 0 is x at 12.0 ns", lines)


class RunnerFailures(Folder):
    def bench_copy(self, old, new, count=1):
        text = logic.BENCH.read_text()
        self.assertIn(old, text)
        copy = self.folder / "logic_bench.sv"
        copy.write_text(text.replace(old, new, count))
        return copy

    def test_missing_sequencer_prints_no_figure(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = logic.main(["--work", str(self.folder),
                                 "--sequencer", str(self.folder / "absent.sv")])
        self.assertNotEqual(status, 0)
        self.assertNotIn(" = ", output.getvalue())

    def test_compile_error_raises(self):
        bench = self.bench_copy("endmodule", "")
        with self.assertRaises(logic.BenchError):
            logic.run(self.folder, bench=bench)

    def test_missing_judged_line_raises(self):
        bench = self.bench_copy('$display("failures = %0d", failures);', "")
        with self.assertRaises(logic.BenchError):
            logic.run(self.folder, bench=bench)

    def test_doubled_judged_line_raises(self):
        line = '$display("failures = %0d", failures);'
        bench = self.bench_copy(line, line + " " + line)
        with self.assertRaises(logic.BenchError):
            logic.run(self.folder, bench=bench)

    def test_fatal_bench_raises(self):
        bench = self.bench_copy("#20000.0;", "#500.0;")
        with self.assertRaises(logic.BenchError):
            logic.run(self.folder, bench=bench)

    def test_judged_lines(self):
        self.assertEqual(logic.judged("x\n  failures = 12 \ny\n", "failures"), 12)
        for text in ("", "failures = 1x", "failures = -1", "failures =", "failures: 1",
                     "failures = 1\nfailures = 1", "failures = 1.0", "reset_unknowns = 0"):
            with self.subTest(text=text):
                with self.assertRaises(logic.BenchError):
                    logic.judged(text, "failures")


# ----------------------------------------------------------------------------
# Tile model and scoring harness
# ----------------------------------------------------------------------------

def compile_top(folder, top, sources):
    image = Path(folder) / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)]
                   + [str(source) for source in sources], check=True,
                   capture_output=True, text=True)
    return image


class ModelCase(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.folder = Path(cls.scratch.name)
        cls.score = compile_top(cls.folder, "score_tb", [MODEL, SCORE])
        cls.timing = compile_top(cls.folder, "model_timing_tb", [MODEL, TIMING])
        cls.typical = read_params(PARAMS)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def params(self, name, changes=None, drop=(), extra=""):
        lines = []
        for line in PARAMS.read_text().splitlines():
            fields = line.split()
            if fields and fields[0] in drop:
                continue
            if fields and changes and fields[0] in changes:
                line = f"{fields[0]} {changes[fields[0]]}"
            lines.append(line)
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n" + extra)
        return path

    def score_image(self, image, params=PARAMS, name="flags.txt"):
        flags = self.folder / name
        result = subprocess.run(["vvp", "-n", str(self.score), f"+monarc_params={params}",
                                 f"+pixels={image}", f"+flags={flags}"],
                                capture_output=True, text=True, cwd=self.folder)
        return result, flags

    def times(self, *plusargs):
        result = subprocess.run(["vvp", "-n", str(self.timing), *plusargs],
                                capture_output=True, text=True, cwd=self.folder)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        cases = {}
        for line in result.stdout.splitlines():
            fields = line.split()
            if fields and fields[0] == "case":
                cases[fields[1]] = tuple(None if value == "never" else float(value)
                                         for value in fields[2:4])
        return cases


class FlagTimes(ModelCase):
    def test_known_flag_times(self):
        values = self.typical
        cases = self.times(f"+monarc_params={PARAMS}")
        expected = {
            "brightest": (crossing_ns(values, 1.2) + values["or_replica_ns"] + values["flag_ns"],
                          None),
            "darkest": (None, crossing_ns(values, 1.0) + values["and_delay_ns_1"]
                        + values["flag_ns"]),
            "neighbour_above": (None, None),
            "forced_max": (values["force_ns"] + values["or_replica_ns"] + values["flag_ns"],
                           None),
            "forced_min": (None, 3.0 + values["force_ns"] + values["and_delay_ns_1"]
                           + values["flag_ns"]),
        }
        self.assertEqual(set(cases), set(expected))
        for name, (max_ns, min_ns) in expected.items():
            with self.subTest(case=name):
                for got, want in zip(cases[name], (max_ns, min_ns)):
                    if want is None:
                        self.assertIsNone(got)
                    else:
                        self.assertAlmostEqual(got, want, delta=1e-5)

    def test_built_in_values_equal_the_typical_file(self):
        self.assertEqual(self.times(), self.times(f"+monarc_params={PARAMS}"))

    def test_crossing_fit(self):
        # t(0.7 V) 19 ns, t(1.2 V) 7.5 ns, 5 ps per mV at 1.2 V
        values = self.typical
        self.assertAlmostEqual(crossing_ns(values, 0.7), 19.0, delta=0.05)
        self.assertAlmostEqual(crossing_ns(values, 1.2), 7.5, delta=0.01)
        lead = (crossing_ns(values, 1.1995) - crossing_ns(values, 1.2005)) / 1e-3
        self.assertAlmostEqual(lead, 5.0, delta=0.05)

    def test_inverted_sense_flags_the_winning_neighbour(self):
        values = self.typical
        params = self.params("inverted.params", {"max_sense": -1})
        cases = self.times(f"+monarc_params={params}")
        self.assertEqual(cases["brightest"][0], None)
        self.assertAlmostEqual(cases["neighbour_above"][0],
                               crossing_ns(values, 1.2) + values["or_delay_ns_2"]
                               + values["flag_ns"], delta=1e-5)

    def test_max_offset_in_both_directions(self):
        values = self.typical

        # a late centre loses to a neighbour 1.5 ns behind it
        params = self.params("late.params", {"max_offset_ns": 2.0})
        self.assertIsNone(self.times(f"+monarc_params={params}")["brightest"][0])

        # an early centre wins, decided when the neighbour's request comes
        params = self.params("early.params", {"max_offset_ns": -2.0})
        first = crossing_ns(values, 1.2) + values["or_delay_ns_2"]
        self.assertAlmostEqual(self.times(f"+monarc_params={params}")["neighbour_above"][0],
                               first + values["flag_ns"], delta=1e-5)

    def test_min_offset_in_both_directions(self):
        values = self.typical
        last = crossing_ns(values, 1.0) + values["and_delay_ns_1"]
        params = self.params("late_min.params", {"min_offset_ns": 5.0})
        self.assertIsNone(self.times(f"+monarc_params={params}")["darkest"][1])
        params = self.params("early_min.params", {"min_offset_ns": -5.0})
        self.assertAlmostEqual(self.times(f"+monarc_params={params}")["darkest"][1],
                               last + values["flag_ns"], delta=1e-5)


class ScoringHarness(ModelCase):
    def exact_flags(self, image, offsets):
        lines = image.read_text().splitlines()
        pixels = [[float(value) for value in line.split()] for line in lines[1:]]
        flags = []
        for r in range(1, len(pixels) - 1):
            for c in range(1, len(pixels[0]) - 1):
                centre = pixels[r][c] + offsets[0]
                around = [pixels[r + dr][c + dc] + offsets[k + 1]
                          for k, (dr, dc) in enumerate(NEIGHBOURS)]
                margin = min(abs(centre - value) for value in around)
                self.assertGreater(margin, 0.005, "the case must not hold a near tie")
                flags.append(f"{r} {c} {int(centre > max(around))} {int(centre < min(around))}")
        return flags

    def test_small_image(self):
        result, flags = self.score_image(SMALL_IMAGE)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        expected = ["1 1 1 0", "1 2 0 0", "1 3 0 0",
                    "2 1 0 0", "2 2 0 0", "2 3 0 1",
                    "3 1 0 0", "3 2 0 0", "3 3 0 0"]
        self.assertEqual(flags.read_text().splitlines(), expected)
        self.assertEqual(self.exact_flags(SMALL_IMAGE, [0.0] * 9), expected)

    def test_neighbour_positions(self):
        # Neighbour k sits 50 mV from the centre and the others 200 mV away,
        # so a branch offset flips the flag only when it lands on position k.
        for k in range(1, 9):
            for centre, near, far, shift, plain, shifted in (
                    (1.00, 0.95, 0.80, 0.10, "1 1 1 0", "1 1 0 0"),
                    (0.75, 0.80, 0.95, -0.10, "1 1 0 1", "1 1 0 0")):
                with self.subTest(neighbour=k, shift=shift):
                    rows = [[far] * 3 for _ in range(3)]
                    rows[1][1] = centre
                    dr, dc = NEIGHBOURS[k - 1]
                    rows[1 + dr][1 + dc] = near
                    image = self.folder / f"position_{k}.txt"
                    image.write_text("3 3\n" + "".join(" ".join(f"{value:.3f}" for value in row)
                                                       + "\n" for row in rows))
                    params = self.params(f"offset_{k}.params", extra=f"offset_v_{k} {shift}\n")
                    for settings, expected in ((PARAMS, plain), (params, shifted)):
                        result, flags = self.score_image(image, settings, f"flags_{k}.txt")
                        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
                        self.assertEqual(flags.read_text().splitlines(), [expected])

    def test_broken_params_are_fatal(self):
        cases = {
            "unknown name": self.params("unknown.params", extra="or_delay_ns_9 0.1\n"),
            "garbled value": self.params("garbled.params", {"k_ns": "277.2x"}),
            "two points": self.params("points.params", {"vt_v": "0.3.8"}),
            "no value": self.params("novalue.params", {"flag_ns": ""}),
            "extra value": self.params("extra.params", {"flag_ns": "0.1 0.2"}),
            "missing name": self.params("missing.params", drop=("and_window_ns",)),
            "given twice": self.params("twice.params", extra="t0_ns 5.0\n"),
            "bad sense": self.params("sense.params", {"min_sense": 0.5}),
            "absent file": self.folder / "absent.params",
        }
        for name, params in cases.items():
            with self.subTest(case=name):
                result, _ = self.score_image(SMALL_IMAGE, params)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("monarc_model:", result.stdout + result.stderr)

    def test_comment_after_a_value_is_ignored(self):
        params = self.params("comments.params", {"flag_ns": "0.1  # offset_v_3 0.2"},
                             extra="\n   \n# offset_v_3 0.2\n")
        result, flags = self.score_image(SMALL_IMAGE, params)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(flags.read_text().splitlines(),
                         self.exact_flags(SMALL_IMAGE, [0.0] * 9))

    def test_comments_in_the_image(self):
        image = self.folder / "commented_image.txt"
        image.write_text("# generated\n\n3 3  # size\n0.8 0.8 0.8\n0.8 0.9 0.8  # centre\n"
                         "# between rows\n0.8 0.8 0.8\n# end\n")
        result, flags = self.score_image(image)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(flags.read_text().splitlines(), ["1 1 1 0"])

    def test_broken_images_are_fatal(self):
        good = SMALL_IMAGE.read_text().splitlines()
        cases = {
            "short row": [good[0], good[1], good[2].rsplit(" ", 1)[0]] + good[3:],
            "long row": [good[0], good[1] + " 1.0"] + good[2:],
            "not a number": [good[0], good[1].replace("0.91", "0.9l")] + good[2:],
            "missing row": good[:-1],
            "text after": good + ["1.0"],
            "bad header": ["5 x"] + good[1:],
            "no header": good[1:],
            "empty": [],
        }
        for name, lines in cases.items():
            with self.subTest(case=name):
                image = self.folder / "broken_image.txt"
                image.write_text("".join(line + "\n" for line in lines))
                result, _ = self.score_image(image)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("score_tb:", result.stdout + result.stderr)
        result, _ = self.score_image(self.folder / "absent_image.txt")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_plusargs_are_fatal(self):
        result = subprocess.run(["vvp", "-n", str(self.score), f"+monarc_params={PARAMS}"],
                                capture_output=True, text=True, cwd=self.folder)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
