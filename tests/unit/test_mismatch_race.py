# ----------------------------------------------------------------------------
# test_mismatch_race.py   Tree and sense parameters read off one tile race
# ----------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402


def race(centre=8.60, first=8.80, centre_first=8.84, last=8.95, centre_last=8.80):
    """Crossing times (ns) with neighbour 3 earliest (8.50) and 4 latest (8.75)."""
    times = {f"a{k}": 8.60 for k in range(1, 9)}
    times.update({"a0": centre, "a3": 8.50, "a4": 8.75, "first": first,
                  "centre_first": centre_first, "last": last, "centre_last": centre_last})
    return times


class Trees(unittest.TestCase):

    def test_single_path_delays_and_replicas(self):
        params = characterise.race_trees(race())
        for position in range(1, 9):
            self.assertAlmostEqual(params[f"or_delay_ns_{position}"], 0.30)
            self.assertAlmostEqual(params[f"and_delay_ns_{position}"], 0.20)
            self.assertEqual(params[f"or_count_ns_{position}"], 0.0)
        self.assertAlmostEqual(params["or_replica_ns"], 0.24)
        self.assertAlmostEqual(params["and_replica_ns"], 0.20)

    def test_earliest_and_latest_in_either_order(self):
        times = race()
        times["a3"], times["a4"] = 8.75, 8.50
        params = characterise.race_trees(times)
        self.assertAlmostEqual(params["or_delay_ns_1"], 0.30)
        self.assertAlmostEqual(params["and_delay_ns_1"], 0.20)


class Senses(unittest.TestCase):

    def test_wired_as_drawn(self):
        # centre_first 40 ps late and centre_last 150 ps early: neighbours win the
        # maximum, the centre is not last, so neither flag is set
        times = race()
        senses = characterise.race_senses(times, {"flag_max": False, "flag_min": False})
        self.assertEqual((senses["max_sense"], senses["min_sense"]), (1.0, 1.0))
        self.assertIsNone(senses["flag_ns"])

    def test_swapped_grant_turns_the_sense(self):
        times = race()
        times["flag_max"] = 8.80 + 0.25
        senses = characterise.race_senses(times, {"flag_max": True, "flag_min": False})
        self.assertEqual((senses["max_sense"], senses["min_sense"]), (-1.0, 1.0))
        self.assertAlmostEqual(senses["flag_ns"], 0.25)

    def test_centre_ahead_sets_flag_max(self):
        times = race(centre_first=8.70)
        times["flag_max"] = 8.70 + 0.30
        senses = characterise.race_senses(times, {"flag_max": True, "flag_min": False})
        self.assertEqual(senses["max_sense"], 1.0)
        self.assertAlmostEqual(senses["flag_ns"], 0.30)

    def test_close_race_decides_nothing(self):
        times = race(centre_first=8.795)
        self.assertIsNone(characterise.race_senses(times, {"flag_max": True, "flag_min": False}))
        times = race(centre_last=8.945)
        self.assertIsNone(characterise.race_senses(times, {"flag_max": False, "flag_min": False}))

    def test_missing_time_fails(self):
        times = race()
        del times["last"]
        with self.assertRaises(KeyError):
            characterise.race_senses(times, {"flag_max": False, "flag_min": False})


if __name__ == "__main__":
    unittest.main()
