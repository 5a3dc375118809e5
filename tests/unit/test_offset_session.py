# ----------------------------------------------------------------------------
# test_offset_session.py   Races of one sample in one ngspice session
# ----------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from flip_point import FlipError, read_measurements  # noqa: E402
from offset import Session, fatal  # noqa: E402

# 1 kohm into 1 pF: the output reaches half its step at 0.693 ns and
# 1 - exp(-2.9) of it at 2.9 ns, on top of the level it starts from
DECK = """* session test
v_level level 0 0
v_step input level pwl(0 0 10p 1)
r_series input output 1k
c_load output 0 1p
.control
set num_threads=1
.endc
.end
"""

RACE = [
    "tran 1p 3n",
    "meas tran half when v(output)=0.5 rise=1",
    "meas tran final find v(output) at=2.9n",
]


class SessionRuns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.session = Session(Path(self.folder.name), DECK, "races")

    def tearDown(self):
        process = self.session.process
        if process.poll() is None:
            process.kill()
            process.wait()
        for stream in (process.stdin, process.stdout):
            if not stream.closed:
                stream.close()
        self.session.log.close()
        self.folder.cleanup()

    def test_known_answers_after_alter(self):
        first = read_measurements(self.session.run(RACE), ["half", "final"])
        self.assertAlmostEqual(first["half"], 0.693e-9 + 5e-12, delta=0.02e-9)
        self.assertAlmostEqual(first["final"], 0.945, delta=0.005)

        second = read_measurements(
            self.session.run(["alter v_level dc=1", RACE[0], "meas tran half when v(output)=1.5 rise=1",
                              RACE[2]]), ["half", "final"])
        self.assertAlmostEqual(second["half"], 0.693e-9 + 5e-12, delta=0.02e-9)
        self.assertAlmostEqual(second["final"], 1.945, delta=0.005)
        self.session.close()

    def test_groups_keep_their_own_output(self):
        text = self.session.run(["echo first group"])
        self.assertIn("first group", text)
        text = self.session.run(["echo second group"])
        self.assertIn("second group", text)
        self.assertNotIn("first group", text)
        self.session.close()

    def test_failed_measurement_is_missing(self):
        text = self.session.run(["tran 1p 3n", "meas tran never when v(output)=5 rise=1"])
        with self.assertRaises(FlipError):
            read_measurements(text, ["never"])
        self.session.close()

    def test_ended_process_raises(self):
        with self.assertRaises(FlipError):
            self.session.run(["quit"])


class Fatal(unittest.TestCase):
    def test_solver_stop_raises(self):
        with self.assertRaises(FlipError):
            fatal("race2", "doAnalyses: TRAN:  Timestep too small; time = 5e-09\n")

    def test_error_line_raises(self):
        with self.assertRaises(FlipError):
            fatal("race2", "Error: no such vector v(nothing)\n")

    def test_clean_log_passes(self):
        fatal("race2", "half                =  6.98e-10\nNote: Dynamic gmin stepping completed\n")


if __name__ == "__main__":
    unittest.main()
