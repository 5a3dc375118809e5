# ----------------------------------------------------------------------------
# test_flip_point.py   Flip-point search of the offset bench
# ----------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from flip_point import (MAXIMUM, MINIMUM, FlipError, Run, difference,  # noqa: E402
                        flag_state, flip_point, offset_mv, read_measurements, search)
from offset import nodeset, read_state  # noqa: E402

PS = 1e-12
VDD = 1.2
REFERENCE = 1.2
LEAD = 4.5e-9               # s/V, 4.5 ps per mV
HALF_MV = 0.0005            # V, the finer grid of the Search cases


def tile(max_flip, min_flip, max_zero=None, min_zero=None, flag_max=None, flag_min=None):
    """A centre whose flags change at max_flip and min_flip.

    The mutex time differences cross zero at max_zero and min_zero (the
    flips unless given), LEAD per volt. flag_max and flag_min replace a
    flag's level with a function of the centre voltage.
    """
    max_zero = max_flip if max_zero is None else max_zero
    min_zero = min_flip if min_zero is None else min_zero
    calls = []

    def simulate(centre):
        calls.append(centre)
        times = {
            "centre_first": 5e-9,
            "first": 5e-9 + LEAD * (centre - max_zero),
            "centre_last": 5e-9 + LEAD * (min_zero - centre),
            "last": 5e-9,
        }
        levels = {
            "flag_max": flag_max(centre) if flag_max else (VDD if centre > max_flip else 0.0),
            "flag_min": flag_min(centre) if flag_min else (VDD if centre < min_flip else 0.0),
        }
        return Run(centre=centre, times=times, levels=levels)

    simulate.calls = calls
    return simulate


class Difference(unittest.TestCase):
    def test_maximum_is_neighbour_minus_centre(self):
        self.assertAlmostEqual(difference(MAXIMUM, 5.000e-9, 5.010e-9), 10 * PS, delta=1e-15)

    def test_minimum_is_centre_minus_neighbour(self):
        self.assertAlmostEqual(difference(MINIMUM, 5.010e-9, 5.000e-9), 10 * PS, delta=1e-15)

    def test_missing_time_raises(self):
        with self.assertRaises(FlipError):
            difference(MAXIMUM, None, 5e-9)


class Estimate(unittest.TestCase):
    def test_known_maximum_estimate(self):
        # centre leads by 10 ps at 1.200 V and by 24 ps at 1.202 V: 7 ps per mV
        flip = flip_point(MAXIMUM, 1.2, [(1.200, 10 * PS), (1.202, 24 * PS)])
        self.assertAlmostEqual(offset_mv(flip, 1.2), -10 / 7, places=6)

    def test_known_minimum_estimate(self):
        flip = flip_point(MINIMUM, 1.2, [(1.200, 10 * PS), (1.202, -4 * PS)])
        self.assertAlmostEqual(offset_mv(flip, 1.2), 10 / 7, places=6)

    def test_estimate_outside_window_raises(self):
        # 200 ps lead at 7 ps per mV puts the flip near -28.6 mV
        with self.assertRaises(FlipError):
            flip_point(MAXIMUM, 1.2, [(1.200, 200 * PS), (1.202, 214 * PS)])
        with self.assertRaises(FlipError):
            flip_point(MINIMUM, 1.2, [(1.200, -200 * PS), (1.202, -214 * PS)])

    def test_inverted_time_slope_raises(self):
        with self.assertRaises(FlipError):
            flip_point(MAXIMUM, 1.2, [(1.200, 10 * PS), (1.202, -4 * PS)])
        with self.assertRaises(FlipError):
            flip_point(MINIMUM, 1.2, [(1.200, 10 * PS), (1.202, 24 * PS)])

    def test_curved_difference_fits_a_parabola(self):
        # 4.6 ps per mV at 1.2 V, 0.4 ps per mV more 20 mV lower; zero at -18 mV
        def margin(x):
            return (4.6 * (x + 18) - 0.01 * (x * x - 18 * 18)) * PS
        points = [(1.2 + x * 1e-3, margin(x)) for x in (0, 2, -10)]
        flip = flip_point(MAXIMUM, 1.2, points)
        self.assertAlmostEqual(offset_mv(flip, 1.2), -18, places=6)
        line = flip_point(MAXIMUM, 1.2, points[:2])
        self.assertGreater(abs(offset_mv(line, 1.2) + 18), 0.5)

    def test_garbled_points_raise(self):
        for points in ([(1.200, 10 * PS)], [(1.200, float("nan")), (1.202, 24 * PS)],
                       [(1.200, "10p"), (1.202, 24 * PS)], [(1.200, 1 * PS), (1.200, 2 * PS)]):
            with self.assertRaises(FlipError):
                flip_point(MAXIMUM, 1.2, points)


class Search(unittest.TestCase):
    """The search on a 0.5 mV grid."""

    def test_known_flips(self):
        # mutex decides 0.2 mV above the time zero for max and 0.2 mV below it for min
        tile_ = tile(max_flip=1.2012, min_flip=1.1953, max_zero=1.2010, min_zero=1.1955)
        flips, state = search(tile_, VDD, REFERENCE, step=HALF_MV)
        self.assertAlmostEqual(offset_mv(flips[MAXIMUM], REFERENCE), 1.25, places=6)
        self.assertAlmostEqual(offset_mv(flips[MINIMUM], REFERENCE), -4.75, places=6)
        # the second run goes to the farther flip, min's, and serves its bracket
        self.assertEqual(tile_.calls, [1.2, 1.1955, 1.195, 1.201, 1.2015])

    def test_known_flips_other_signs(self):
        tile_ = tile(max_flip=1.1921, min_flip=1.2088)
        flips, _ = search(tile_, VDD, REFERENCE, step=HALF_MV)
        self.assertAlmostEqual(offset_mv(flips[MAXIMUM], REFERENCE), -7.75, places=6)
        self.assertAlmostEqual(offset_mv(flips[MINIMUM], REFERENCE), 8.75, places=6)
        self.assertLessEqual(len(tile_.calls), 6)

    def test_mutex_offset_costs_a_step(self):
        # time zero 0.6 mV under the flag's flip: the walk needs a third run
        tile_ = tile(max_flip=1.2092, min_flip=1.2021, max_zero=1.2086)
        flips, _ = search(tile_, VDD, REFERENCE, step=HALF_MV)
        self.assertAlmostEqual(offset_mv(flips[MAXIMUM], REFERENCE), 9.25, places=6)
        self.assertAlmostEqual(offset_mv(flips[MINIMUM], REFERENCE), 2.25, places=6)
        self.assertEqual(len(tile_.calls), 6)

    def test_runs_shared_between_flags(self):
        tile_ = tile(max_flip=1.2007, min_flip=1.2008)
        flips, _ = search(tile_, VDD, REFERENCE, step=HALF_MV)
        self.assertAlmostEqual(offset_mv(flips[MAXIMUM], REFERENCE), 0.75, places=6)
        self.assertAlmostEqual(offset_mv(flips[MINIMUM], REFERENCE), 0.75, places=6)
        self.assertEqual(tile_.calls, [1.2, 1.202, 1.2005, 1.201])

    def test_flip_outside_window_raises(self):
        # estimate at 24.9 mV, flag changes at 25.6 mV
        tile_ = tile(max_flip=1.2256, min_flip=1.1953, max_zero=1.2249)
        with self.assertRaisesRegex(FlipError, "25 mV"):
            search(tile_, VDD, REFERENCE, step=HALF_MV)
        with self.assertRaises(FlipError):
            search(tile(max_flip=1.2012, min_flip=1.170), VDD, REFERENCE, step=HALF_MV)

    def test_stuck_flag_raises(self):
        for level in (0.0, VDD):
            with self.assertRaises(FlipError):
                search(tile(1.2012, 1.1953, flag_max=lambda v, level=level: level),
                       VDD, REFERENCE, step=HALF_MV)
            with self.assertRaises(FlipError):
                search(tile(1.2012, 1.1953, flag_min=lambda v, level=level: level),
                       VDD, REFERENCE, step=HALF_MV)

    def test_inverted_polarity_raises(self):
        inverted = tile(1.2012, 1.1953, flag_max=lambda v: VDD if v < 1.2012 else 0.0)
        with self.assertRaisesRegex(FlipError, "flag_max"):
            search(inverted, VDD, REFERENCE, step=HALF_MV)
        inverted = tile(1.2012, 1.1953, flag_min=lambda v: VDD if v > 1.1953 else 0.0)
        with self.assertRaises(FlipError):
            search(inverted, VDD, REFERENCE, step=HALF_MV)

    def test_flag_that_never_flips_raises(self):
        # mutex 3 mV away from the time zero: the walk runs out of transients
        tile_ = tile(max_flip=1.2040, min_flip=1.1953, max_zero=1.2010)
        with self.assertRaisesRegex(FlipError, "6 transients"):
            search(tile_, VDD, REFERENCE, step=HALF_MV)
        self.assertEqual(len(tile_.calls), 6)

    def test_unresolved_flag_raises(self):
        tile_ = tile(1.2012, 1.1953, flag_min=lambda v: 0.6 if v < 1.197 else 0.0)
        with self.assertRaisesRegex(FlipError, "unresolved"):
            search(tile_, VDD, REFERENCE, step=HALF_MV)

    def test_flag_levels(self):
        self.assertTrue(flag_state(0.9 * VDD, VDD))
        self.assertFalse(flag_state(0.1 * VDD, VDD))
        for level in (0.13, 0.6, 1.07, float("nan"), None):
            with self.assertRaises(FlipError):
                flag_state(level, VDD)


class SearchMillivolt(unittest.TestCase):
    """The search on its own 1 mV grid."""

    def test_known_flips(self):
        tile_ = tile(max_flip=1.2012, min_flip=1.1953, max_zero=1.2010, min_zero=1.1955)
        flips, _ = search(tile_, VDD, REFERENCE)
        self.assertAlmostEqual(offset_mv(flips[MAXIMUM], REFERENCE), 1.5, places=6)
        self.assertAlmostEqual(offset_mv(flips[MINIMUM], REFERENCE), -4.5, places=6)
        self.assertLessEqual(len(tile_.calls), 6)

    def test_known_flips_other_signs(self):
        tile_ = tile(max_flip=1.1921, min_flip=1.2088)
        flips, _ = search(tile_, VDD, REFERENCE)
        self.assertAlmostEqual(offset_mv(flips[MAXIMUM], REFERENCE), -7.5, places=6)
        self.assertAlmostEqual(offset_mv(flips[MINIMUM], REFERENCE), 8.5, places=6)
        self.assertLessEqual(len(tile_.calls), 6)

    def test_mutex_offset_within_a_step(self):
        # both mutexes decide 0.9 and 0.6 mV away from their time zeros: the
        # 0.5 mV grid runs out of transients, the 1 mV grid brackets both
        tile_ = tile(max_flip=1.1857, min_flip=1.1832, max_zero=1.1848, min_zero=1.1838)
        with self.assertRaisesRegex(FlipError, "6 transients"):
            search(tile_, VDD, REFERENCE, step=HALF_MV)
        tile_ = tile(max_flip=1.1857, min_flip=1.1832, max_zero=1.1848, min_zero=1.1838)
        flips, _ = search(tile_, VDD, REFERENCE)
        self.assertAlmostEqual(offset_mv(flips[MAXIMUM], REFERENCE), -14.5, places=6)
        self.assertAlmostEqual(offset_mv(flips[MINIMUM], REFERENCE), -16.5, places=6)
        self.assertLessEqual(len(tile_.calls), 6)

    def test_flip_outside_window_raises(self):
        with self.assertRaisesRegex(FlipError, "25 mV"):
            search(tile(max_flip=1.2262, min_flip=1.1953, max_zero=1.2249), VDD, REFERENCE)
        with self.assertRaises(FlipError):
            search(tile(max_flip=1.2012, min_flip=1.170), VDD, REFERENCE)

    def test_stuck_flag_and_inverted_polarity_raise(self):
        with self.assertRaises(FlipError):
            search(tile(1.2012, 1.1953, flag_max=lambda v: 0.0), VDD, REFERENCE)
        with self.assertRaises(FlipError):
            search(tile(1.2012, 1.1953, flag_min=lambda v: VDD if v > 1.1953 else 0.0),
                   VDD, REFERENCE)

    def test_flag_that_never_flips_raises(self):
        # mutex 3 mV away from the time zero: three steps, more than the runs left
        tile_ = tile(max_flip=1.2040, min_flip=1.1953, max_zero=1.2010)
        with self.assertRaisesRegex(FlipError, "6 transients"):
            search(tile_, VDD, REFERENCE)
        self.assertEqual(len(tile_.calls), 6)


class Measurements(unittest.TestCase):
    LOG = "first               =  5.1234e-09\ncentre_first        =  5.0e-09 at= 5e-09\n"

    def test_reads_values(self):
        values = read_measurements(self.LOG, ["first", "centre_first"])
        self.assertEqual(values, {"first": 5.1234e-09, "centre_first": 5.0e-09})

    def test_missing_value_raises(self):
        with self.assertRaises(FlipError):
            read_measurements(self.LOG, ["first", "last"])

    def test_garbled_value_raises(self):
        with self.assertRaises(FlipError):
            read_measurements("first = failed\n", ["first"])
        with self.assertRaises(FlipError):
            read_measurements("first = nan\n", ["first"])

    def test_repeated_value_raises(self):
        with self.assertRaises(FlipError):
            read_measurements("first = 1e-9\nfirst = 2e-9\n", ["first"])


class PrechargeState(unittest.TestCase):
    RAW = "\n".join([
        "Title: * offset bench, precharge state",
        "Plotname: Transient Analysis",
        "Flags: real",
        "No. Variables: 5",
        "No. Points: 2",
        "Variables:",
        "\t0\ttime\ttime",
        "\t1\tv(flag_max)\tvoltage",
        "\t2\tv(xfix.xtile.node)\tvoltage",
        "\t3\tv(n.xfix.xm1.nsg13_lv_nmos#gp)\tvoltage",
        "\t4\ti(v_supply)\tcurrent",
        "Values:",
        " 0\t3.9e-08", "\t0.1", "\t1.1", "\t0.5", "\t-1e-6",
        " 1\t4.0e-08", "\t0.002", "\t1.19", "\t0.6", "\t-2e-6",
        "",
    ])

    def test_last_point_read(self):
        state = read_state(self.RAW)
        self.assertEqual(state, {"flag_max": 0.002, "xfix.xtile.node": 1.19})

    def test_cut_raw_raises(self):
        with self.assertRaises(FlipError):
            read_state(self.RAW.rsplit("\t", 1)[0])
        with self.assertRaises(FlipError):
            read_state(self.RAW.replace("Values:", "Data:"))
        with self.assertRaises(FlipError):
            read_state(self.RAW.replace("\t1.19", "\tlost"))

    def test_nodeset_leaves_sources_out(self):
        state = {"flag_max": 0.0, "flag_min": 0.0, "supply": 1.2, "pixel_source0": 1.2,
                 "xfix.line0": 1.19923}
        self.assertEqual(nodeset(state, VDD), [".nodeset v(flag_max)=0", ".nodeset v(flag_min)=0",
                                               ".nodeset v(xfix.line0)=1.19923"])

    def test_flag_set_in_precharge_raises(self):
        with self.assertRaises(FlipError):
            nodeset({"flag_max": 1.2, "flag_min": 0.0}, VDD)
        with self.assertRaises(FlipError):
            nodeset({"flag_max": 0.0}, VDD)


if __name__ == "__main__":
    unittest.main()
