# ----------------------------------------------------------------------------
# test_flip_point.py   Flip points of the offset bench
# ----------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from flip_point import (MAXIMUM, MINIMUM, FlipError, Run, difference,  # noqa: E402
                        flag_state, flip_point, measure, offset_mv, read_measurements)
from offset import nodeset, read_state  # noqa: E402

PS = 1e-12
MV = 1e-3
VDD = 1.2
REFERENCE = 1.2
TYPICAL = 4.5e-9            # s/V, the lead the estimates assume
SLOW = 6.5e-9
CURVE = 1e-8                # s/V^2, 0.4 ps per mV more lead 20 mV lower


def tile(max_zero, min_zero, lead=SLOW, curve=0.0, max_bias=0.0, min_bias=0.0,
         flag_max=None, flag_min=None, inverted_times=False, spoil=None):
    """Stand-in for the tile, its time differences zero at max_zero and min_zero.

    The lead is given at the reference and grows by 2 * curve per volt as
    the centre falls. Each arbiter sets its flag when the time difference
    plus its bias is positive. flag_max and flag_min replace a flag's level with a function
    of the centre voltage, and spoil(run, number) edits a race's Run.
    """
    calls = []

    def margin(centre, zero):
        return lead * (centre - zero) - curve * ((centre - REFERENCE) ** 2
                                                 - (zero - REFERENCE) ** 2)

    def simulate(centre):
        calls.append(centre)
        to_max = margin(centre, max_zero)
        to_min = -margin(centre, min_zero)
        if inverted_times:
            to_max, to_min = -to_max, -to_min
        times = {
            "centre_first": 5e-9,
            "first": 5e-9 + to_max,
            "centre_last": 5e-9 + to_min,
            "last": 5e-9,
        }
        levels = {
            "flag_max": flag_max(centre) if flag_max else VDD * (to_max + max_bias > 0),
            "flag_min": flag_min(centre) if flag_min else VDD * (to_min + min_bias > 0),
        }
        run = Run(centre=centre, times=times, levels=levels)
        if spoil:
            spoil(run, len(calls))
        return run

    simulate.calls = calls
    return simulate


def offsets(flips):
    return (offset_mv(flips[MAXIMUM].voltage, REFERENCE),
            offset_mv(flips[MINIMUM].voltage, REFERENCE))


# ----------------------------------------------------------------------------
# Time differences and their zero
# ----------------------------------------------------------------------------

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

    def test_interpolated_between_races(self):
        flip = flip_point(MAXIMUM, 1.2, [(1.203, 5 * PS), (1.200, -10 * PS)])
        self.assertAlmostEqual(offset_mv(flip, 1.2), 2.0, places=6)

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

    def test_garbled_points_raise(self):
        for points in ([(1.200, 10 * PS)], [(1.200, float("nan")), (1.202, 24 * PS)],
                       [(1.200, "10p"), (1.202, 24 * PS)], [(1.200, 1 * PS), (1.200, 2 * PS)],
                       [(1.200, 10 * PS), (1.202, 24 * PS), (1.204, 38 * PS)]):
            with self.assertRaises(FlipError):
                flip_point(MAXIMUM, 1.2, points)


# ----------------------------------------------------------------------------
# Races of one sample
# ----------------------------------------------------------------------------

class Measure(unittest.TestCase):
    def test_known_flips_from_times(self):
        tile_ = tile(max_zero=1.2073, min_zero=1.1954, lead=TYPICAL, curve=CURVE)
        flips = measure(tile_, VDD, REFERENCE)
        maximum, minimum = offsets(flips)
        self.assertAlmostEqual(maximum, 7.3, delta=0.1)
        self.assertAlmostEqual(minimum, -4.6, delta=0.1)
        self.assertFalse(flips[MAXIMUM].by_flags or flips[MINIMUM].by_flags)
        self.assertEqual(tile_.calls, [1.2, 1.208, 1.195])

    def test_known_flips_other_signs(self):
        # slow lead: the estimates at -17.5 and +22.8 mV overshoot, and the
        # flips are interpolated between the reference and races past them
        tile_ = tile(max_zero=1.1879, min_zero=1.2158)
        maximum, minimum = offsets(measure(tile_, VDD, REFERENCE))
        self.assertAlmostEqual(maximum, -12.1, delta=0.1)
        self.assertAlmostEqual(minimum, 15.8, delta=0.1)
        self.assertEqual(tile_.calls, [1.2, 1.182, 1.223])

    def test_flips_near_the_window_edge(self):
        tile_ = tile(max_zero=1.2246, min_zero=1.1757, lead=TYPICAL)
        maximum, minimum = offsets(measure(tile_, VDD, REFERENCE))
        self.assertAlmostEqual(maximum, 24.6, delta=0.1)
        self.assertAlmostEqual(minimum, -24.3, delta=0.1)

    def test_shared_race(self):
        # both estimates lie between the reference and +1 mV
        tile_ = tile(max_zero=1.2006, min_zero=1.2003)
        maximum, minimum = offsets(measure(tile_, VDD, REFERENCE))
        self.assertAlmostEqual(maximum, 0.6, delta=0.1)
        self.assertAlmostEqual(minimum, 0.3, delta=0.1)
        self.assertEqual(tile_.calls, [1.2, 1.201])

    def test_short_estimate_takes_one_more_race(self):
        # 4 ps per mV: the estimates at +6.6 and -4.8 mV fall short of the flips
        tile_ = tile(max_zero=1.2074, min_zero=1.1946, lead=4e-9)
        maximum, minimum = offsets(measure(tile_, VDD, REFERENCE))
        self.assertAlmostEqual(maximum, 7.4, delta=0.1)
        self.assertAlmostEqual(minimum, -5.4, delta=0.1)
        self.assertEqual(tile_.calls, [1.2, 1.207, 1.195, 1.208, 1.194])


class ArbiterOffset(unittest.TestCase):
    def test_flag_bracket_above_time_zero(self):
        # time zero at +2.6 mV, flag flips at +3.3 mV: the race at +3 mV reads
        # the centre ahead but flag_max clear
        tile_ = tile(max_zero=1.2026, min_zero=1.1953, lead=TYPICAL, max_bias=-0.7 * MV * TYPICAL)
        flips = measure(tile_, VDD, REFERENCE)
        maximum, minimum = offsets(flips)
        self.assertTrue(flips[MAXIMUM].by_flags)
        self.assertAlmostEqual(maximum, 3.3, delta=0.5)
        self.assertAlmostEqual(minimum, -4.7, delta=0.1)
        self.assertEqual(tile_.calls, [1.2, 1.203, 1.195, 1.204])

    def test_flag_bracket_below_time_zero(self):
        # time zero at -7.8 mV, flag_min flips at -8.4 mV
        tile_ = tile(max_zero=1.2042, min_zero=1.1922, lead=TYPICAL, min_bias=-0.6 * MV * TYPICAL)
        flips = measure(tile_, VDD, REFERENCE)
        maximum, minimum = offsets(flips)
        self.assertTrue(flips[MINIMUM].by_flags)
        self.assertAlmostEqual(minimum, -8.4, delta=0.5)
        self.assertAlmostEqual(maximum, 4.2, delta=0.1)
        self.assertEqual(tile_.calls, [1.2, 1.205, 1.192, 1.191])

    def test_reference_race_disagrees(self):
        # time zero 0.2 mV below the reference, flag flips 0.2 mV above it
        tile_ = tile(max_zero=1.1998, min_zero=1.1953, lead=TYPICAL, max_bias=-0.4 * MV * TYPICAL)
        flips = measure(tile_, VDD, REFERENCE)
        maximum, _ = offsets(flips)
        self.assertTrue(flips[MAXIMUM].by_flags)
        self.assertAlmostEqual(maximum, 0.2, delta=0.5)
        self.assertEqual(tile_.calls, [1.2, 1.201, 1.195])


class Failures(unittest.TestCase):
    def test_flip_outside_window_raises(self):
        for zeros in ((1.2270, 1.1953), (1.2042, 1.1700), (1.1740, 1.1953), (1.2042, 1.2265)):
            with self.assertRaisesRegex(FlipError, "25 mV"):
                measure(tile(*zeros, lead=TYPICAL), VDD, REFERENCE)

    def test_flag_bracket_outside_window_raises(self):
        # time zero at +24.6 mV, flag flips at +25.4 mV
        tile_ = tile(max_zero=1.2246, min_zero=1.1953, lead=TYPICAL, max_bias=-0.8 * MV * TYPICAL)
        with self.assertRaisesRegex(FlipError, "25 mV"):
            measure(tile_, VDD, REFERENCE)

    def test_stuck_flag_raises(self):
        for zeros in ((1.2073, 1.1954), (1.1879, 1.2158)):
            for level in (0.0, VDD):
                with self.assertRaises(FlipError):
                    measure(tile(*zeros, flag_max=lambda v, level=level: level), VDD, REFERENCE)
                with self.assertRaises(FlipError):
                    measure(tile(*zeros, flag_min=lambda v, level=level: level), VDD, REFERENCE)

    def test_inverted_flag_raises(self):
        inverted = tile(1.2073, 1.1954, flag_max=lambda v: VDD * (v < 1.2073))
        with self.assertRaises(FlipError):
            measure(inverted, VDD, REFERENCE)
        inverted = tile(1.2073, 1.1954, flag_min=lambda v: VDD * (v > 1.1954))
        with self.assertRaises(FlipError):
            measure(inverted, VDD, REFERENCE)

    def test_inverted_times_raise(self):
        # flags from the true zeros, times of the mutexes swapped
        tile_ = tile(1.2073, 1.1954, inverted_times=True,
                     flag_max=lambda v: VDD * (v > 1.2073), flag_min=lambda v: VDD * (v < 1.1954))
        with self.assertRaisesRegex(FlipError, "wrong way"):
            measure(tile_, VDD, REFERENCE)

    def test_flag_that_never_flips_raises(self):
        # arbiter 4.4 mV (20 ps) away from the time zero: not bracketed in six races
        tile_ = tile(max_zero=1.2026, min_zero=1.1953, lead=TYPICAL, max_bias=-20 * PS)
        with self.assertRaisesRegex(FlipError, "6 races"):
            measure(tile_, VDD, REFERENCE)
        self.assertEqual(len(tile_.calls), 6)

    def test_unresolved_flag_raises(self):
        tile_ = tile(1.2073, 1.1954, flag_min=lambda v: 0.6 if v < 1.197 else 0.0)
        with self.assertRaisesRegex(FlipError, "unresolved"):
            measure(tile_, VDD, REFERENCE)

    def test_missing_or_garbled_measurement_raises(self):
        def drop_time(run, number):
            if number == 2:
                del run.times["last"]

        def drop_level(run, number):
            if number == 2:
                del run.levels["flag_max"]

        def garble_time(run, number):
            if number == 3:
                run.times["centre_first"] = float("nan")

        def garble_level(run, number):
            if number == 1:
                run.levels["flag_min"] = "1.2"

        for spoil in (drop_time, drop_level, garble_time, garble_level):
            with self.assertRaises(FlipError):
                measure(tile(1.2073, 1.1954, spoil=spoil), VDD, REFERENCE)


class FlagLevels(unittest.TestCase):
    def test_flag_levels(self):
        self.assertTrue(flag_state(0.9 * VDD, VDD))
        self.assertFalse(flag_state(0.1 * VDD, VDD))
        for level in (0.13, 0.6, 1.07, float("nan"), None):
            with self.assertRaises(FlipError):
                flag_state(level, VDD)


# ----------------------------------------------------------------------------
# Logs and precharge state
# ----------------------------------------------------------------------------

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
