# ----------------------------------------------------------------------------
# test_model_fit.py   Fitting arithmetic of the real-number model
# ----------------------------------------------------------------------------

import math
import struct
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))

import fit  # noqa: E402

KNOWN = {"t0_ns": 0.45, "k_ns": 1.6, "vt_v": 0.42, "slope_v": 0.075}
LEVELS = [0.70, 0.80, 0.90, 1.00, 1.10, 1.20]


def binary_raw(names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def ascii_raw(names, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return ("\n".join(lines) + "\n").encode()


class RawFile(unittest.TestCase):
    ROWS = [(0.0, 0.0, 1.2), (1e-9, 0.4, 1.0), (2e-9, 0.8, 0.2), (3e-9, 1.2, 0.0)]

    def test_binary_and_ascii_give_the_same_vectors(self):
        for text in (binary_raw(["time", "v(a)", "v(b)"], self.ROWS),
                     ascii_raw(["time", "v(a)", "v(b)"], self.ROWS)):
            data = fit.read_raw(text)
            self.assertEqual(sorted(data), ["time", "v(a)", "v(b)"])
            self.assertAlmostEqual(data["v(a)"][2], 0.8)
            self.assertAlmostEqual(data["v(b)"][1], 1.0)

    def test_cut_binary_fails(self):
        text = binary_raw(["time", "v(a)", "v(b)"], self.ROWS)
        with self.assertRaises(fit.FitError):
            fit.read_raw(text[:-8])

    def test_garbled_ascii_fails(self):
        text = ascii_raw(["time", "v(a)", "v(b)"], self.ROWS).replace(b"8.000000000000e-01", b"8.0O0e-01")
        with self.assertRaises(fit.FitError):
            fit.read_raw(text)

    def test_log_text_is_not_a_raw_file(self):
        with self.assertRaises(fit.FitError):
            fit.read_raw(b"Error: no such vector v(first)\n")
        with self.assertRaises(fit.FitError):
            fit.read_raw(b"")


class Crossing(unittest.TestCase):
    TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    WAVE = np.array([0.0, 0.2, 1.0, 1.2, 0.2, 0.0])

    def test_rising_crossing_is_interpolated(self):
        self.assertAlmostEqual(fit.crossing(self.TIME, self.WAVE, 0.6), 1.5)

    def test_falling_edge_is_not_the_rising_one(self):
        self.assertAlmostEqual(fit.crossing(self.TIME, self.WAVE, 0.6, rising=False), 3.6)

    def test_window_excludes_earlier_edges(self):
        with self.assertRaises(fit.FitError):
            fit.crossing(self.TIME, self.WAVE, 0.6, after=2.0)
        with self.assertRaises(fit.FitError):
            fit.crossing(self.TIME, self.WAVE, 0.6, before=1.4)

    def test_logic_levels(self):
        self.assertEqual(fit.logic_level(1.15, 1.2, "flag"), 1)
        self.assertEqual(fit.logic_level(0.05, 1.2, "flag"), 0)
        with self.assertRaises(fit.FitError):
            fit.logic_level(0.6, 1.2, "flag")


class FrontEnd(unittest.TestCase):
    def test_known_curve_is_recovered(self):
        times = fit.crossing_time(KNOWN, LEVELS)
        params, residual = fit.fit_frontend(LEVELS, times)
        self.assertLess(residual, 1e-3)
        for volts in (0.75, 0.85, 0.95, 1.05, 1.15):
            self.assertAlmostEqual(float(fit.crossing_time(params, volts)),
                                   float(fit.crossing_time(KNOWN, volts)),
                                   delta=2e-3 * float(fit.crossing_time(KNOWN, volts)))
        self.assertAlmostEqual(params["vt_v"], KNOWN["vt_v"], delta=0.03)
        self.assertAlmostEqual(params["t0_ns"], KNOWN["t0_ns"], delta=0.05)

    def test_fit_residual_shows_a_bad_point(self):
        times = fit.crossing_time(KNOWN, LEVELS)
        times[3] *= 1.2
        _, residual = fit.fit_frontend(LEVELS, times)
        self.assertGreater(residual, 0.02)

    def test_too_few_or_bad_points_fail(self):
        with self.assertRaises(fit.FitError):
            fit.fit_frontend(LEVELS[:4], fit.crossing_time(KNOWN, LEVELS[:4]))
        times = list(fit.crossing_time(KNOWN, LEVELS))
        times[2] = float("nan")
        with self.assertRaises(fit.FitError):
            fit.fit_frontend(LEVELS, times)

    def test_lead_against_hand_value(self):
        # at V = vt: ln(1 + e^0) = ln 2 and the logistic is 1/2, so
        # -dt/dV = 2 k (1/2) / (slope ln^3 2) = 1.0 / (0.1 * 0.33302) = 30.028 ns/V
        params = {"t0_ns": 0.3, "k_ns": 1.0, "vt_v": 0.9, "slope_v": 0.1}
        self.assertAlmostEqual(float(fit.lead(params, 0.9)), 1.0 / (0.1 * math.log(2) ** 3), places=6)
        self.assertAlmostEqual(float(fit.lead(params, 0.9)), 30.028, places=2)
        step = 1e-4
        slope = (fit.crossing_time(params, 0.9 - step) - fit.crossing_time(params, 0.9 + step)) / (2 * step)
        self.assertAlmostEqual(float(fit.lead(params, 0.9)), float(slope), places=3)

    def test_a_brighter_pixel_arrives_sooner(self):
        self.assertLess(float(fit.crossing_time(KNOWN, 1.2)), float(fit.crossing_time(KNOWN, 0.7)))
        self.assertGreater(float(fit.lead(KNOWN, 1.2)), 0)


class WorstError(unittest.TestCase):
    def test_known_worst(self):
        error, volts = fit.worst_error([(0.75, 10.5, 10.0), (0.85, 8.0, 8.0)])
        self.assertAlmostEqual(error, 5.0)
        self.assertEqual(volts, 0.75)

    def test_worst_in_either_order(self):
        points = [(0.75, 10.2, 10.0), (1.15, 2.0, 2.2)]
        for ordered in (points, points[::-1]):
            error, volts = fit.worst_error(ordered)
            self.assertAlmostEqual(error, 100 * 0.2 / 2.2)
            self.assertEqual(volts, 1.15)

    def test_missing_or_bad_points_fail(self):
        with self.assertRaises(fit.FitError):
            fit.worst_error([])
        with self.assertRaises(fit.FitError):
            fit.worst_error([(0.75, 1.0, float("nan"))])
        with self.assertRaises(fit.FitError):
            fit.worst_error([(0.75, 1.0, 0.0)])


# ----------------------------------------------------------------------------
# Detectors
# ----------------------------------------------------------------------------

OR_DELAY = {position: 0.270 + 0.002 * position for position in range(1, 9)}
AND_DELAY = {position: 0.200 - 0.001 * position for position in range(1, 9)}
OR_COUNT = {2: -0.016, 4: -0.022, 8: -0.028}
AND_COUNT = {2: 0.008, 4: 0.019, 8: 0.025}
OR_REPLICA, AND_REPLICA = 0.234, 0.208


def synthetic_event(arrivals, centre=0.1, or_window=0.02, and_window=0.01):
    """Detector outputs by the model's own rule with known parameters."""
    params = {"or_window_ns": or_window, "and_window_ns": and_window}
    for position in range(1, 9):
        params[f"or_delay_ns_{position}"] = OR_DELAY[position]
        params[f"and_delay_ns_{position}"] = AND_DELAY[position]
    counts_or = fit.interpolate_counts({1: 0.0, **OR_COUNT})
    counts_and = fit.interpolate_counts({1: 0.0, **AND_COUNT})
    for position in range(1, 9):
        params[f"or_count_ns_{position}"] = counts_or[position]
        params[f"and_count_ns_{position}"] = counts_and[position]
    event = {f"a{position}": time for position, time in arrivals.items()}
    event["first"], _ = fit.tree_output(params, arrivals, "or")
    event["last"], _ = fit.tree_output(params, arrivals, "and")
    event.update({"spaced": False, "a0_first": centre, "a0_last": centre,
                  "centre_first": centre + OR_REPLICA, "centre_last": centre + AND_REPLICA})
    return event


def schedule():
    events = []
    middle = 0.65
    for position in range(1, 9):
        arrivals = {other: middle for other in range(1, 9)}
        arrivals[position] = 0.3
        arrivals[(position + 3) % 8 + 1] = 1.0
        events.append(arrivals)
    for lead, trail in [((2, 3), (1, 5)), ((1, 2, 3, 4), (5, 6, 7, 8))]:
        arrivals = {other: middle for other in range(1, 9)}
        arrivals.update({position: 0.3 for position in lead})
        arrivals.update({position: 1.0 for position in trail})
        events.append(arrivals)
    events.append({position: 0.3 for position in range(1, 9)})
    return events


class Detectors(unittest.TestCase):
    def test_known_delays_counts_and_replicas(self):
        params = fit.detector_parameters([synthetic_event(arrivals) for arrivals in schedule()])
        for position in range(1, 9):
            self.assertAlmostEqual(params[f"or_delay_ns_{position}"], OR_DELAY[position])
            self.assertAlmostEqual(params[f"and_delay_ns_{position}"], AND_DELAY[position])
        self.assertAlmostEqual(params["or_count_ns_2"], OR_COUNT[2])
        self.assertAlmostEqual(params["or_count_ns_8"], OR_COUNT[8])
        self.assertAlmostEqual(params["and_count_ns_4"], AND_COUNT[4])
        self.assertAlmostEqual(params["or_count_ns_6"], (OR_COUNT[4] + OR_COUNT[8]) / 2)
        self.assertEqual(params["or_count_ns_1"], 0.0)
        self.assertAlmostEqual(params["or_replica_ns"], OR_REPLICA)
        self.assertAlmostEqual(params["and_replica_ns"], AND_REPLICA)

    def test_a_missing_position_fails(self):
        events = [synthetic_event(arrivals) for arrivals in schedule() if not
                  (arrivals[4] == 0.3 and list(arrivals.values()).count(0.3) == 1)]
        with self.assertRaises(fit.FitError):
            fit.detector_parameters(events)

    def test_groups(self):
        arrivals = {1: 0.3, 2: 0.3, 3: 0.65, 4: 0.65, 5: 0.65, 6: 0.65, 7: 1.0, 8: 0.65}
        self.assertEqual(sorted(fit.leading_group(arrivals)), [1, 2])
        self.assertEqual(fit.trailing_group(arrivals), [7])
        together = {position: 0.3 for position in range(1, 9)}
        self.assertEqual(len(fit.leading_group(together)), 8)

    def test_window_at_the_half_point(self):
        # excess falls from -16 ps at 0 to -12 at 10 ps and -4 at 20 ps: half (-8) at 15 ps
        spaced = [(0.0, -0.016), (0.020, -0.004), (0.010, -0.012)]
        self.assertAlmostEqual(fit.window(spaced, -0.016), 0.015)
        self.assertAlmostEqual(fit.window([(0.0, 0.008), (0.01, 0.002)], 0.008), 0.00666666, places=6)
        self.assertEqual(fit.window(spaced, 0.0001), 0.0)

    def test_tree_output_counts_inputs_inside_the_window(self):
        params = synthetic_params()
        arrivals = {position: 1.0 for position in range(1, 9)}
        arrivals[3] = 0.9
        arrivals[6] = 0.905
        first, count = fit.tree_output(params, arrivals, "or")
        self.assertEqual(count, 2)
        self.assertAlmostEqual(first, 0.9 + OR_DELAY[3] + params["or_count_ns_2"])
        last, count = fit.tree_output(params, arrivals, "and")
        self.assertEqual(count, 6)
        self.assertAlmostEqual(last, 1.0 + AND_DELAY[1] + params["and_count_ns_6"])


def synthetic_params():
    params = fit.detector_parameters([synthetic_event(arrivals) for arrivals in schedule()])
    params["or_window_ns"] = 0.02
    params["and_window_ns"] = 0.01
    return params


class Mismatch(unittest.TestCase):
    def race(self, early):
        params = dict(KNOWN, **synthetic_params())
        times = {f"a{k}": 5.0 for k in range(9)}
        times[f"a{early}"] = 5.0 - 0.09
        first, _ = fit.tree_output(params, {k: times[f"a{k}"] for k in range(1, 9)}, "or")
        last, _ = fit.tree_output(params, {k: times[f"a{k}"] for k in range(1, 9)}, "and")
        times.update({"first": first + 0.003, "last": last - 0.002,
                      "centre_first": times["a0"] + OR_REPLICA,
                      "centre_last": times["a0"] + AND_REPLICA + 0.004})
        return params, fit.mismatch_offsets(params, times, 1.2)

    def test_an_early_branch_acts_as_a_higher_pixel(self):
        params, offsets = self.race(early=4)
        lead = float(fit.lead(params, 1.2))
        self.assertAlmostEqual(offsets["offset_v_4"], 0.09 * (8 / 9) / lead)
        self.assertGreater(offsets["offset_v_4"], 0)
        self.assertAlmostEqual(offsets["offset_v_0"], -0.01 / lead)
        self.assertAlmostEqual(sum(offsets[f"offset_v_{k}"] for k in range(9)), 0.0)

    def test_tree_offsets_keep_their_signs(self):
        _, offsets = self.race(early=0)
        self.assertAlmostEqual(offsets["or_path_offset_ns"], 0.003)
        self.assertAlmostEqual(offsets["and_path_offset_ns"], -0.002)
        self.assertAlmostEqual(offsets["or_replica_offset_ns"], 0.0)
        self.assertAlmostEqual(offsets["and_replica_offset_ns"], 0.004)

    def test_missing_time_fails(self):
        params = dict(KNOWN, **synthetic_params())
        with self.assertRaises(KeyError):
            fit.mismatch_offsets(params, {"a0": 5.0}, 1.2)


# ----------------------------------------------------------------------------
# Mutex and wiring
# ----------------------------------------------------------------------------

class MutexBisection(unittest.TestCase):
    def search(self, flip, first_wins_above):
        search = fit.Bisection(-0.015, 0.015, 0.0005)
        races = 0
        while not search.done():
            delay = search.next()
            difference = -delay
            search.record(delay, difference, (difference > flip) == first_wins_above)
            races += 1
            self.assertLess(races, 20)
        return search.flip()

    def test_known_flip_in_both_polarities(self):
        self.assertAlmostEqual(self.search(0.004, True), 0.004, delta=0.0005)
        self.assertAlmostEqual(self.search(-0.006, False), -0.006, delta=0.0005)

    def test_flip_outside_the_bracket_fails(self):
        with self.assertRaises(fit.FitError):
            self.search(0.05, True)

    def test_stuck_grant_fails(self):
        search = fit.Bisection(-0.015, 0.015, 0.0005)
        search.record(search.next(), 0.015, True)
        with self.assertRaises(fit.FitError):
            search.record(search.next(), -0.015, True)

    def test_unresolved_race_sits_on_the_flip(self):
        search = fit.Bisection(-0.015, 0.015, 0.0005)
        search.record(search.next(), 0.015, True)
        search.record(search.next(), -0.015, False)
        search.record(search.next(), 0.0021, None)
        self.assertTrue(search.done())
        self.assertAlmostEqual(search.flip(), 0.0021)

    def test_grants(self):
        self.assertTrue(fit.grant(1.2, 0.0, 1.2, "test"))
        self.assertFalse(fit.grant(0.01, 1.19, 1.2, "test"))
        self.assertIsNone(fit.grant(0.4, 0.0, 1.2, "test"))
        self.assertIsNone(fit.grant(0.0, 0.0, 1.2, "test"))
        with self.assertRaises(fit.FitError):
            fit.grant(1.2, 1.19, 1.2, "test")

    def test_unclosed_bisection_has_no_flip(self):
        with self.assertRaises(fit.FitError):
            fit.Bisection(-0.015, 0.015, 0.0005).flip()


class Sense(unittest.TestCase):
    def test_both_senses(self):
        self.assertEqual(fit.sense(1, 0), 1)
        self.assertEqual(fit.sense(0, 1), -1)

    def test_stuck_flag_fails(self):
        for follows, opposes in ((1, 1), (0, 0)):
            with self.assertRaises(fit.FitError):
                fit.sense(follows, opposes)


class ParameterFile(unittest.TestCase):
    def full(self):
        params = {name: 0.1 for name in fit.REQUIRED}
        params.update(max_sense=1, min_sense=-1)
        return params

    def test_every_name_once(self):
        text = fit.parameter_text(self.full(), "test")
        names = [line.split()[0] for line in text.splitlines() if not line.startswith("#")]
        self.assertEqual(names, fit.REQUIRED)
        self.assertIn("min_sense", text)
        self.assertTrue(any(line.split() == ["min_sense", "-1"] for line in text.splitlines()))

    def test_missing_unknown_or_bad_names_fail(self):
        for change in ({"t0_ns": None}, {"t9_ns": 1.0}, {"k_ns": float("inf")}):
            params = self.full()
            for name, value in change.items():
                if value is None:
                    del params[name]
                else:
                    params[name] = value
            with self.assertRaises(fit.FitError):
                fit.parameter_text(params, "test")


if __name__ == "__main__":
    unittest.main()
