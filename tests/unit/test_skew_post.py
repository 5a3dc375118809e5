# ----------------------------------------------------------------------------
# test_skew_post.py   Spread and bias arithmetic of the skew bench
# ----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from skew_post import COLUMNS, edge_mismatch, figures, read_times  # noqa: E402

OR_SINGLE = {position: 150.0 + position % 2 for position in range(1, 9)}
AND_SINGLE = {position: 90.0 + 5.0 * (position % 2) for position in range(1, 9)}


def row(times, first, last, centre_first=240.0, centre_last=205.0, event=1):
    values = {"event": event, "a0": 100.0, "first": first, "centre_first": centre_first,
              "last": last, "centre_last": centre_last, "edge_first": 20.0,
              "edge_centre_first": 20.5, "edge_last": 18.0, "edge_centre_last": 18.0}
    values.update({f"a{position}": time for position, time in times.items()})
    return values


def schedule(or_error=None, and_error=None):
    """Each position ahead of the rest, then behind it.

    or_error and and_error map a position to the distance of the OR output in
    its 'behind' event, and of the AND output in its 'ahead' event, from the
    single-input prediction.
    """
    or_error = or_error or {}
    and_error = and_error or {}
    rows = []
    for position in range(1, 9):
        ahead = {other: 900.0 for other in range(1, 9)}
        ahead[position] = 500.0
        latest = max(900.0 + AND_SINGLE[other] for other in range(1, 9) if other != position)
        rows.append(row(ahead, 500.0 + OR_SINGLE[position],
                        latest + and_error.get(position, 0.0)))

        behind = {other: 500.0 for other in range(1, 9)}
        behind[position] = 900.0
        earliest = min(500.0 + OR_SINGLE[other] for other in range(1, 9) if other != position)
        rows.append(row(behind, earliest + or_error.get(position, 0.0),
                        900.0 + AND_SINGLE[position]))
    return rows


class KnownAnswer(unittest.TestCase):
    def test_spread_bias_and_margin(self):
        rows = schedule(or_error={2: -4.0, 3: 2.0}, and_error={1: 3.0})
        rows[5]["centre_first"] = 241.0
        rows[6]["centre_last"] = 204.0
        results, _, _ = figures(rows)
        self.assertAlmostEqual(results["first_spread_ps"], 4.0, places=6)
        self.assertAlmostEqual(results["last_spread_ps"], 3.0, places=6)
        self.assertAlmostEqual(results["first_bias_ps"], 150.0 - 141.0, places=6)
        self.assertAlmostEqual(results["last_bias_ps"], 104.0 - 95.0, places=6)
        self.assertAlmostEqual(results["first_margin_ps"], 5.0, places=6)
        self.assertAlmostEqual(results["last_margin_ps"], 6.0, places=6)

    def test_single_input_delays(self):
        _, first_singles, last_singles = figures(schedule())
        self.assertEqual(first_singles, OR_SINGLE)
        self.assertEqual(last_singles, AND_SINGLE)


class EdgeMismatch(unittest.TestCase):
    def test_known_answer(self):
        rows = schedule()
        rows[3]["edge_first"] = 22.0
        rows[7]["edge_centre_last"] = 17.0
        results, _, _ = figures(rows)
        self.assertAlmostEqual(results["first_edge_mismatch_ps"], 22.0 - 20.5, places=6)
        self.assertAlmostEqual(results["last_edge_mismatch_ps"], 18.0 - 17.0, places=6)

    def test_largest_difference_either_way_and_order(self):
        rows = schedule()
        rows[2]["edge_first"] = 19.0
        rows[9]["edge_centre_first"] = 23.5
        for ordered in (rows, rows[::-1]):
            self.assertAlmostEqual(edge_mismatch(ordered, "first", "centre_first"), 23.5 - 19.0, places=6)
        rows = schedule()
        rows[2]["edge_first"] = 25.0
        rows[9]["edge_centre_first"] = 19.5
        for ordered in (rows, rows[::-1]):
            self.assertAlmostEqual(edge_mismatch(ordered, "first", "centre_first"), 25.0 - 19.5, places=6)

    def test_tree_against_replica_only(self):
        rows = schedule()
        rows[4]["edge_first"] = 30.0
        rows[5]["edge_first"] = 10.0
        self.assertAlmostEqual(edge_mismatch(rows, "first", "centre_first"), 20.5 - 10.0, places=6)


class Worst(unittest.TestCase):
    def test_spread_is_largest_distance_in_either_order(self):
        for errors in ({2: 5.0, 3: -4.0}, {2: -4.0, 3: 5.0}, {2: -5.0, 3: 4.0}):
            rows = schedule(or_error=errors, and_error={position: -value for position, value in errors.items()})
            for ordered in (rows, rows[::-1]):
                results, _, _ = figures(ordered)
                self.assertAlmostEqual(results["first_spread_ps"], 5.0, places=6)
                self.assertAlmostEqual(results["last_spread_ps"], 5.0, places=6)

    def test_worst_replica_sets_the_bias_in_either_order(self):
        rows = schedule(or_error={1: 1.0}, and_error={1: 1.0})
        rows[0]["centre_first"] = 243.0
        rows[-1]["centre_first"] = 241.0
        rows[0]["centre_last"] = 203.0
        rows[-1]["centre_last"] = 204.0
        for ordered in (rows, rows[::-1]):
            results, _, _ = figures(ordered)
            self.assertAlmostEqual(results["first_bias_ps"], 150.0 - 143.0, places=6)
            self.assertAlmostEqual(results["last_bias_ps"], 103.0 - 95.0, places=6)


class Sign(unittest.TestCase):
    def test_late_or_replica_gives_negative_bias(self):
        rows = schedule(or_error={1: 1.0}, and_error={1: 1.0})
        for each in rows:
            each["centre_first"] = 100.0 + 153.0
        results, _, _ = figures(rows)
        self.assertAlmostEqual(results["first_bias_ps"], -3.0, places=6)

    def test_early_and_replica_gives_negative_bias(self):
        rows = schedule(or_error={1: 1.0}, and_error={1: 1.0})
        for each in rows:
            each["centre_last"] = 100.0 + 93.0
        results, _, _ = figures(rows)
        self.assertAlmostEqual(results["last_bias_ps"], -2.0, places=6)


class BadInput(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def table(self, rows):
        lines = [" ".join(COLUMNS)]
        lines += [" ".join(str(each[column]) for column in COLUMNS) for each in rows]
        return "\n".join(lines) + "\n"

    def test_round_trip(self):
        rows = read_times(self.write(self.table(schedule(or_error={1: 2.0}, and_error={1: 2.0}))))
        self.assertEqual(len(rows), 16)

    def test_missing_file_raises(self):
        with self.assertRaises(OSError):
            read_times(os.path.join(tempfile.gettempdir(), "no_such_skew_times.txt"))

    def test_failed_crossing_raises(self):
        rows = schedule(or_error={1: 2.0}, and_error={1: 2.0})
        rows[3]["last"] = -1
        with self.assertRaises(ValueError):
            read_times(self.write(self.table(rows)))

    def test_failed_edge_raises(self):
        rows = schedule()
        rows[5]["edge_centre_last"] = -1
        with self.assertRaises(ValueError):
            read_times(self.write(self.table(rows)))

    def test_missing_edge_column_raises(self):
        text = self.table(schedule()).replace(" edge_centre_last", "", 1)
        with self.assertRaises(ValueError):
            read_times(self.write(text))

    def test_garbled_value_raises(self):
        text = self.table(schedule()).replace("650.0", "6S0.0", 1)
        with self.assertRaises(ValueError):
            read_times(self.write(text))

    def test_short_row_raises(self):
        text = self.table(schedule()).rstrip("\n").rsplit(" ", 1)[0] + "\n"
        with self.assertRaises(ValueError):
            read_times(self.write(text))

    def test_wrong_header_raises(self):
        text = self.table(schedule()).replace("centre_first", "centre_last", 1)
        with self.assertRaises(ValueError):
            read_times(self.write(text))

    def test_empty_table_raises(self):
        with self.assertRaises(ValueError):
            read_times(self.write(" ".join(COLUMNS) + "\n"))

    def test_missing_single_position_raises(self):
        rows = [each for each in schedule() if each["a4"] != 500.0 or each["a1"] != 900.0]
        with self.assertRaises(ValueError):
            figures(rows)

    def test_no_simultaneous_event_raises(self):
        rows = [each for each in schedule() if sum(each[f"a{p}"] == 500.0 for p in range(1, 9)) == 1]
        with self.assertRaises(ValueError):
            figures(rows)


if __name__ == "__main__":
    unittest.main()
