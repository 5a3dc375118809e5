# ----------------------------------------------------------------------------
# test_flip_point.py   Flip-point arithmetic of the offset bench
# ----------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from flip_point import (MAXIMUM, MINIMUM, FlipError, confirm, difference,  # noqa: E402
                        flip_point, flag_state, offset_mv, read_measurements)

PS = 1e-12
VDD = 1.2


class Difference(unittest.TestCase):
    def test_maximum_is_neighbour_minus_centre(self):
        self.assertAlmostEqual(difference(MAXIMUM, 5.000e-9, 5.010e-9), 10 * PS, delta=1e-15)

    def test_minimum_is_centre_minus_neighbour(self):
        self.assertAlmostEqual(difference(MINIMUM, 5.010e-9, 5.000e-9), 10 * PS, delta=1e-15)

    def test_missing_time_raises(self):
        with self.assertRaises(FlipError):
            difference(MAXIMUM, None, 5e-9)


class FlipPoint(unittest.TestCase):
    def test_known_maximum_flip(self):
        # centre leads by 10 ps at 1.200 V and by 24 ps at 1.202 V: 7 ps per mV
        flip = flip_point(MAXIMUM, 1.2, [(1.200, 10 * PS), (1.202, 24 * PS)])
        self.assertAlmostEqual(offset_mv(flip, 1.2), -10 / 7, places=6)

    def test_known_minimum_flip(self):
        flip = flip_point(MINIMUM, 1.2, [(1.200, 10 * PS), (1.202, -4 * PS)])
        self.assertAlmostEqual(offset_mv(flip, 1.2), 10 / 7, places=6)

    def test_bracketed_flip_in_either_order(self):
        first = flip_point(MAXIMUM, 1.2, [(1.200, -7 * PS), (1.202, 7 * PS)])
        second = flip_point(MAXIMUM, 1.2, [(1.202, 7 * PS), (1.200, -7 * PS)])
        self.assertAlmostEqual(offset_mv(first, 1.2), 1.0, places=6)
        self.assertAlmostEqual(offset_mv(second, 1.2), 1.0, places=6)

    def test_flip_outside_window_raises(self):
        # 200 ps lead at 7 ps per mV puts the flip near -28.6 mV
        with self.assertRaises(FlipError):
            flip_point(MAXIMUM, 1.2, [(1.200, 200 * PS), (1.202, 214 * PS)])
        with self.assertRaises(FlipError):
            flip_point(MINIMUM, 1.2, [(1.200, -200 * PS), (1.202, -214 * PS)])

    def test_inverted_polarity_raises(self):
        with self.assertRaises(FlipError):
            flip_point(MAXIMUM, 1.2, [(1.200, 10 * PS), (1.202, -4 * PS)])
        with self.assertRaises(FlipError):
            flip_point(MINIMUM, 1.2, [(1.200, 10 * PS), (1.202, 24 * PS)])

    def test_flat_difference_raises(self):
        with self.assertRaises(FlipError):
            flip_point(MAXIMUM, 1.2, [(1.200, 10 * PS), (1.202, 10 * PS)])

    def test_garbled_points_raise(self):
        for points in ([(1.200, 10 * PS)], [(1.200, float("nan")), (1.202, 24 * PS)],
                       [(1.200, "10p"), (1.202, 24 * PS)], [(1.200, 1 * PS), (1.200, 2 * PS)]):
            with self.assertRaises(FlipError):
                flip_point(MAXIMUM, 1.2, points)
        with self.assertRaises(FlipError):
            flip_point("median", 1.2, [(1.200, 10 * PS), (1.202, 24 * PS)])


class Confirmation(unittest.TestCase):
    def test_maximum_set_above(self):
        confirm(MAXIMUM, 0.01, 1.19, VDD)
        with self.assertRaises(FlipError):
            confirm(MAXIMUM, 1.19, 0.01, VDD)

    def test_minimum_set_below(self):
        confirm(MINIMUM, 1.19, 0.01, VDD)
        with self.assertRaises(FlipError):
            confirm(MINIMUM, 0.01, 1.19, VDD)

    def test_stuck_flag_raises(self):
        for level in (0.0, VDD):
            with self.assertRaises(FlipError):
                confirm(MAXIMUM, level, level, VDD)
            with self.assertRaises(FlipError):
                confirm(MINIMUM, level, level, VDD)

    def test_unresolved_flag_raises(self):
        self.assertTrue(flag_state(0.9 * VDD, VDD))
        self.assertFalse(flag_state(0.1 * VDD, VDD))
        for level in (0.13, 0.6, 1.07):
            with self.assertRaises(FlipError):
                flag_state(level, VDD)
        with self.assertRaises(FlipError):
            confirm(MAXIMUM, 0.0, 0.6, VDD)


class Measurements(unittest.TestCase):
    LOG = "first_0             =  5.1234e-09\ncentre_first_0      =  5.0e-09 at= 5e-09\n"

    def test_reads_values(self):
        values = read_measurements(self.LOG, ["first_0", "centre_first_0"])
        self.assertEqual(values, {"first_0": 5.1234e-09, "centre_first_0": 5.0e-09})

    def test_missing_value_raises(self):
        with self.assertRaises(FlipError):
            read_measurements(self.LOG, ["first_0", "last_0"])

    def test_garbled_value_raises(self):
        with self.assertRaises(FlipError):
            read_measurements("first_0 = failed\n", ["first_0"])
        with self.assertRaises(FlipError):
            read_measurements("first_0 = nan\n", ["first_0"])

    def test_repeated_value_raises(self):
        with self.assertRaises(FlipError):
            read_measurements("first_0 = 1e-9\nfirst_0 = 2e-9\n", ["first_0"])


if __name__ == "__main__":
    unittest.main()
