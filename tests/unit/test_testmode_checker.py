# ----------------------------------------------------------------------------
# test_testmode_checker.py   Step checker of the test-mode bench in Icarus
# ----------------------------------------------------------------------------

import hashlib
import re
import shutil
import subprocess
import tempfile
import unittest
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SEQUENCER = ROOT / "rtl" / "test_sequencer.sv"
CHECKER = ROOT / "benches" / "testmode_checker.sv"
COSIM = ROOT / "benches" / "testmode_cosim.sv"
TOP = CASES / "testmode_top.sv"
STANDIN = CASES / "tile_standin.sv"

MIN_ORDER_PATCH = CASES / "sequencer_min_order.patch"
EARLY_SAMPLE_PATCH = CASES / "sequencer_early_sample.patch"
FORCE_WITH_CTRL_PATCH = CASES / "sequencer_force_with_ctrl.patch"
PHASE_GAP_PATCH = CASES / "sequencer_phase_gap.patch"
SHORT_PRECHARGE_PATCH = CASES / "sequencer_short_precharge.patch"
REPEATED_STEP_PATCH = CASES / "sequencer_repeated_step.patch"

MAX_STEPS = [f"max {index}" for index in range(9)]
MIN_STEPS = [f"min {index}" for index in range(9)]
ALL_STEPS = MAX_STEPS + MIN_STEPS

STEP_LINE = re.compile(r"testmode step (max [0-8]|min [0-8]|unknown) at [^:]+: "
                       r"flags ([01xz]{2}|not sampled), expected ([01x]{2}), "
                       r"precharge (\d+) cycles, (passed|FAILED)")
COUNT_LINE = re.compile(r"steps_passed = (\d+)")
PASS_LINE = re.compile(r"sequencer_pass = ([01])")


# ----------------------------------------------------------------------------
# Compile, run and parse
# ----------------------------------------------------------------------------

class RunError(Exception):
    pass


@dataclass
class Step:
    name: str
    flags: str
    precharge: int
    verdict: str


@dataclass
class Run:
    steps: list
    count: int
    sequencer_pass: int

    def names(self):
        return [step.name for step in self.steps]

    def failed(self):
        return [step.name for step in self.steps if step.verdict == "FAILED"]

    def passed(self):
        return [step.name for step in self.steps if step.verdict == "passed"]

    def step(self, name):
        matches = [step for step in self.steps if step.name == name]
        if len(matches) != 1:
            raise RunError(f"step {name} is reported {len(matches)} times")
        return matches[0]

    def flags(self, name):
        return self.step(name).flags


def parse_log(text):
    steps = []
    counts = []
    passes = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("testmode step"):
            match = STEP_LINE.fullmatch(line)
            if not match:
                raise RunError(f"unparsed step line: {line!r}")
            steps.append(Step(match[1], match[2], int(match[4]), match[5]))
        elif line.startswith("steps_passed"):
            match = COUNT_LINE.fullmatch(line)
            if not match:
                raise RunError(f"unparsed count line: {line!r}")
            counts.append(int(match[1]))
        elif line.startswith("sequencer_pass"):
            match = PASS_LINE.fullmatch(line)
            if not match:
                raise RunError(f"unparsed pass line: {line!r}")
            passes.append(int(match[1]))
    if len(counts) != 1 or len(passes) != 1:
        raise RunError(f"expected one count and one pass line, got {len(counts)} and {len(passes)}")
    return Run(steps, counts[0], passes[0])


def run_testmode(folder, sequencer_patch=None, checker=CHECKER, **parameters):
    folder = Path(folder)
    sequencer = SEQUENCER

    # patched sequencer, always a copy
    if sequencer_patch is not None:
        if not Path(sequencer_patch).is_file() or not SEQUENCER.is_file():
            raise RunError(f"missing {sequencer_patch} or {SEQUENCER}")
        sequencer = folder / "rtl" / "test_sequencer.sv"
        sequencer.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(SEQUENCER, sequencer)
        result = subprocess.run(["patch", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
                                 "-p1", "-d", str(folder), "-i", str(sequencer_patch)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise RunError(f"patch failed:\n{result.stdout}{result.stderr}")

    sources = [TOP, STANDIN, COSIM, Path(checker), sequencer]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise RunError(f"missing sources: {missing}")

    # compile
    image = folder / "testmode.vvp"
    command = ["iverilog", "-g2012", "-s", "testmode_top", "-o", str(image)]
    command += [f"-Ptestmode_top.{name}={value}" for name, value in parameters.items()]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    # simulate
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            cwd=folder)
    if result.returncode != 0:
        raise RunError(f"vvp failed:\n{result.stdout}{result.stderr}")
    return parse_log(result.stdout)


class IcarusCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_case(self, sequencer_patch=None, checker=CHECKER, **parameters):
        # every run gets its own folder so that no image is reused
        folder = Path(tempfile.mkdtemp(dir=self.folder.name))
        return run_testmode(folder, sequencer_patch, checker, **parameters)

    def assertOnlyFailed(self, run, failed):
        self.assertEqual(run.names(), ALL_STEPS)
        self.assertEqual(run.failed(), failed)
        self.assertEqual(run.count, 18 - len(failed))


# ----------------------------------------------------------------------------
# Clean sequencer and tile
# ----------------------------------------------------------------------------

class CleanRun(IcarusCase):
    def test_counts_eighteen_in_table_order(self):
        run = self.run_case()
        self.assertEqual(run.count, 18)
        self.assertEqual(run.names(), ALL_STEPS)
        self.assertEqual(run.passed(), ALL_STEPS)
        self.assertEqual(run.flags("max 0"), "10")
        self.assertEqual(run.flags("min 0"), "01")
        self.assertEqual(run.flags("max 1"), "00")
        self.assertEqual(run.sequencer_pass, 1)

    def test_normal_mode_ctrl_is_no_step(self):
        # ctrl_in toggles before start and after done
        run = self.run_case(CTRL_IN_TOGGLES=1)
        self.assertEqual(run.names(), ALL_STEPS)
        self.assertEqual(run.count, 18)
        self.assertEqual(run.sequencer_pass, 1)


# ----------------------------------------------------------------------------
# Sequencer slips
# ----------------------------------------------------------------------------

class SequencerSlips(IcarusCase):
    def test_min_order_swapped_counts_ten(self):
        # A min j step then forces the neighbours except j, then all neighbours,
        # then everything. That matches no row of the table, so each of the
        # eight min j steps fails as unknown, and max 0..8 with min 0 remain.
        run = self.run_case(MIN_ORDER_PATCH)
        self.assertEqual(run.names(), ALL_STEPS[:10] + ["unknown"] * 8)
        self.assertEqual(run.passed(), MAX_STEPS + ["min 0"])
        self.assertEqual(run.failed(), ["unknown"] * 8)
        self.assertEqual(run.count, 10)
        self.assertEqual(run.sequencer_pass, 0)

    def test_sample_one_clock_early(self):
        # The stand-in's flags settle within 3 ns, so the sequencer itself
        # still passes. One three-phase and one two-phase step are cut short.
        run = self.run_case(EARLY_SAMPLE_PATCH)
        self.assertOnlyFailed(run, ["max 6", "min 0"])
        self.assertEqual(run.flags("max 6"), "not sampled")
        self.assertEqual(run.flags("min 0"), "not sampled")
        self.assertEqual(run.sequencer_pass, 1)

    def test_force_together_with_ctrl(self):
        # phases stay one clock apart, only the ctrl edge moves onto phase A
        run = self.run_case(FORCE_WITH_CTRL_PATCH)
        self.assertOnlyFailed(run, ["max 4"])
        self.assertEqual(run.flags("max 4"), "00")
        self.assertEqual(run.sequencer_pass, 1)

    def test_phases_two_clocks_apart(self):
        run = self.run_case(PHASE_GAP_PATCH)
        self.assertOnlyFailed(run, ["max 0"])
        self.assertEqual(run.flags("max 0"), "10")
        self.assertEqual(run.sequencer_pass, 1)

    def test_one_clock_precharge(self):
        run = self.run_case(SHORT_PRECHARGE_PATCH)
        self.assertOnlyFailed(run, ["max 8"])
        self.assertEqual(run.step("max 8").precharge, 1)
        self.assertEqual(run.step("max 7").precharge, 2)
        self.assertEqual(run.step("min 0").precharge, 2)

    def test_repeated_step_counts_once(self):
        run = self.run_case(REPEATED_STEP_PATCH)
        names = ALL_STEPS[:4] + ["max 3"] + ALL_STEPS[5:]
        self.assertEqual(run.names(), names)
        self.assertEqual([step.verdict for step in run.steps[3:5]], ["passed", "FAILED"])
        self.assertEqual(run.failed(), ["max 3"])
        self.assertEqual(run.count, 17)

    def test_patch_leaves_product_file(self):
        before = hashlib.sha256(SEQUENCER.read_bytes()).hexdigest()
        self.run_case(MIN_ORDER_PATCH)
        self.assertEqual(hashlib.sha256(SEQUENCER.read_bytes()).hexdigest(), before)


# ----------------------------------------------------------------------------
# Tile faults
# ----------------------------------------------------------------------------

class TileFaults(IcarusCase):
    def test_or_stuck_low_fails_max_j(self):
        for neighbour in range(1, 9):
            with self.subTest(neighbour=neighbour):
                run = self.run_case(OR_STUCK_NEIGHBOUR=neighbour, OR_STUCK_VALUE=0)
                self.assertOnlyFailed(run, [f"max {neighbour}"])
                self.assertEqual(run.flags(f"max {neighbour}"), "10")
                self.assertEqual(run.sequencer_pass, 0)

    def test_or_stuck_high_fails_max_0(self):
        run = self.run_case(OR_STUCK_NEIGHBOUR=5, OR_STUCK_VALUE=1)
        self.assertOnlyFailed(run, ["max 0"])
        self.assertEqual(run.flags("max 0"), "00")

    def test_and_stuck_high_fails_min_j(self):
        for neighbour in range(1, 9):
            with self.subTest(neighbour=neighbour):
                run = self.run_case(AND_STUCK_NEIGHBOUR=neighbour, AND_STUCK_VALUE=1)
                self.assertOnlyFailed(run, [f"min {neighbour}"])
                self.assertEqual(run.flags(f"min {neighbour}"), "01")

    def test_and_stuck_low_fails_min_0(self):
        run = self.run_case(AND_STUCK_NEIGHBOUR=2, AND_STUCK_VALUE=0)
        self.assertOnlyFailed(run, ["min 0"])
        self.assertEqual(run.flags("min 0"), "00")


# ----------------------------------------------------------------------------
# Unknown flags
# ----------------------------------------------------------------------------

class UnknownFlags(IcarusCase):
    def test_unknown_flag_fails_its_step(self):
        # each flag is made unknown once where 1 is expected and once where 0 is
        cases = [
            (0, 0, 0, "max 0", "x0"),
            (9, 1, 0, "min 0", "0x"),
            (5, 0, 1, "max 5", "z0"),
            (12, 1, 1, "min 3", "0z"),
        ]
        for evaluation, flag, is_z, name, flags in cases:
            with self.subTest(step=name, flags=flags):
                run = self.run_case(UNKNOWN_EVALUATION=evaluation, UNKNOWN_FLAG=flag,
                                    UNKNOWN_IS_Z=is_z)
                self.assertOnlyFailed(run, [name])
                self.assertEqual(run.flags(name), flags)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

class BrokenInputs(IcarusCase):
    def test_missing_checker_raises(self):
        with self.assertRaises(RunError):
            self.run_case(checker=Path(self.folder.name) / "testmode_checker.sv")

    def test_checker_compile_error_raises(self):
        garbled = Path(self.folder.name) / "testmode_checker.sv"
        text = CHECKER.read_text()
        self.assertIn("endmodule", text)
        garbled.write_text(text.replace("endmodule", "", 1))
        with self.assertRaises(RunError):
            self.run_case(checker=garbled)

    def test_patch_that_does_not_apply_raises(self):
        stale = Path(self.folder.name) / "stale.patch"
        stale.write_text(MIN_ORDER_PATCH.read_text().replace("phase_b  = CENTRE;",
                                                             "phase_b  = CENTER;"))
        with self.assertRaises(RunError):
            self.run_case(stale)

    def test_missing_patch_raises(self):
        with self.assertRaises(RunError):
            self.run_case(Path(self.folder.name) / "absent.patch")

    def test_unknown_parameter_raises(self):
        with self.assertRaises(RunError):
            self.run_case(OR_STUCK_NEIGHBOR=3)

    def test_run_without_done_raises(self):
        with self.assertRaises(RunError):
            self.run_case(CYCLE_LIMIT=20)

    def test_garbled_logs_raise(self):
        step = ("testmode step max 0 at 115.0 ns: flags 10, expected 10, "
                "precharge 2 cycles, passed")
        good = f"{step}\nsteps_passed = 1\nsequencer_pass = 1\n"
        self.assertEqual(parse_log(good).count, 1)
        for text in ("",
                     f"{step}\nsequencer_pass = 1\n",
                     f"{step}\nsteps_passed = 1\n",
                     f"{step}\nsteps_passed = 1x\nsequencer_pass = 1\n",
                     f"{step}\nsteps_passed = 1\nsequencer_pass = x\n",
                     f"{step}\nsteps_passed = 1\nsteps_passed = 1\nsequencer_pass = 1\n",
                     good.replace("flags 10", "flags 1"),
                     good.replace("max 0", "max 9")):
            with self.subTest(text=text):
                with self.assertRaises(RunError):
                    parse_log(text)


if __name__ == "__main__":
    unittest.main()
