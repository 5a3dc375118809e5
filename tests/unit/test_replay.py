# ----------------------------------------------------------------------------
# test_replay.py   Neighbourhood choice and patch layout of the replay bench
# ----------------------------------------------------------------------------

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import replay  # noqa: E402
import score  # noqa: E402


def image_with_extrema():
    """Two maxima (5 and 1 mV clear) and two minima (2 and 8 mV clear)."""
    pixels = [[0.9] * 11 for _ in range(3)]
    pixels[1][1] = 0.905
    pixels[1][3] = 0.901
    pixels[1][6] = 0.898
    pixels[1][9] = 0.892
    return pixels


class Neighbourhoods(unittest.TestCase):

    def test_tightest_first_in_both_orders(self):
        cases = replay.neighbourhoods(image_with_extrema(), count=2)
        self.assertEqual([(kind, rc) for kind, rc, _ in cases],
                         [("max", (1, 3)), ("max", (1, 1)), ("min", (1, 6)), ("min", (1, 9))])

        mirrored = [list(reversed(row)) for row in image_with_extrema()]
        cases = replay.neighbourhoods(mirrored, count=2)
        self.assertEqual([rc for _, rc, _ in cases], [(1, 7), (1, 9), (1, 4), (1, 1)])

    def test_too_few_extrema_fail(self):
        with self.assertRaises(score.ScoreError):
            replay.neighbourhoods(image_with_extrema(), count=3)

    def test_tile_order_is_clockwise_from_north(self):
        pixels = [[0.70, 0.71, 0.72],
                  [0.73, 0.90, 0.74],
                  [0.75, 0.76, 0.77]]
        self.assertEqual(score.neighbours(pixels, 1, 1),
                         [0.71, 0.72, 0.74, 0.77, 0.76, 0.75, 0.73, 0.70])


class Patches(unittest.TestCase):

    def test_patch_puts_each_neighbour_back(self):
        tiles = [("max", (1, 1), [1.0 + k / 100 for k in range(9)]),
                 ("min", (1, 1), [0.8 + k / 100 for k in range(9)])]
        rows = replay.patch_image(tiles)
        self.assertEqual(len(rows), 3)
        self.assertEqual(len(rows[0]), 6)
        for index, (_, _, tile) in enumerate(tiles):
            centre = 3 * index + 1
            self.assertEqual(rows[1][centre], tile[0])
            self.assertEqual(score.neighbours(rows, 1, centre), tile[1:])


if __name__ == "__main__":
    unittest.main()
