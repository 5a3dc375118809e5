# ----------------------------------------------------------------------------
# test_score.py   Image reading and scoring of the tile model
# ----------------------------------------------------------------------------

import struct
import sys
import tempfile
import unittest
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import score  # noqa: E402

# Interior (1,1) is a maximum by 3 mV and (2,2) a minimum by 20 mV. (1,2) is
# beaten by 25 mV and (2,1) by 3 mV, both by (1,1).
IMAGE = [
    [0.900, 0.900, 0.900, 0.900],
    [0.900, 0.925, 0.900, 0.900],
    [0.900, 0.922, 0.880, 0.900],
    [0.900, 0.900, 0.900, 0.900],
]
IMAGE_TEXT = "4 4\n" + "\n".join(" ".join(str(v) for v in row) for row in IMAGE) + "\n"
INTERIOR = {(1, 1), (1, 2), (2, 1), (2, 2)}


def png(width, height, rows, colour=0, depth=8, filter_kind=0):
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))

    header = struct.pack(">IIBBBBB", width, height, depth, colour, 0, 0, 0)
    raw = b"".join(bytes([filter_kind]) + bytes(row) for row in rows)
    return (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw))
            + chunk(b"IEND", b""))


class TextImage(unittest.TestCase):

    def test_reads_rows_and_comments(self):
        pixels = score.read_text_image("# comment\n" + IMAGE_TEXT)
        self.assertEqual(pixels, IMAGE)

    def test_garbled_value_fails(self):
        with self.assertRaises(score.ScoreError):
            score.read_text_image(IMAGE_TEXT.replace("0.925", "0.9x5"))

    def test_short_row_fails(self):
        with self.assertRaises(score.ScoreError):
            score.read_text_image(IMAGE_TEXT.replace(" 0.88", ""))

    def test_missing_file_fails(self):
        with self.assertRaises(score.ScoreError):
            score.read_image(ROOT / "tests" / "cases" / "no_such_image.txt")

    def test_out_of_range_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "image.txt"
            path.write_text(IMAGE_TEXT.replace("0.88", "0.65"))
            with self.assertRaises(score.ScoreError):
                score.read_image(path)

    def test_too_small_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "image.txt"
            path.write_text("2 2\n0.8 0.8\n0.8 0.8\n")
            with self.assertRaises(score.ScoreError):
                score.read_image(path)

    def test_binary_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "image.bin"
            path.write_bytes(b"\x00\xff\xfe garbage")
            with self.assertRaises(score.ScoreError):
                score.read_image(path)


class PngImage(unittest.TestCase):

    def test_grey_levels_map_onto_the_range(self):
        pixels = score.read_png_image(png(3, 3, [[0, 255, 51]] * 3))
        self.assertAlmostEqual(pixels[0][0], 0.7)
        self.assertAlmostEqual(pixels[0][1], 1.2)
        self.assertAlmostEqual(pixels[0][2], 0.8)

    def test_up_filter(self):
        rows = [[10, 20, 30], [1, 1, 1], [2, 2, 2]]
        pixels = score.read_png_image(png(3, 3, rows, filter_kind=2))
        self.assertAlmostEqual(pixels[2][1], 0.7 + 0.5 * 23 / 255)

    def test_colour_png_fails(self):
        with self.assertRaises(score.ScoreError):
            score.read_png_image(png(3, 3, [[0] * 9] * 3, colour=2))

    def test_truncated_png_fails(self):
        data = png(3, 3, [[0, 0, 0]] * 3)
        with self.assertRaises(score.ScoreError):
            score.read_png_image(data[:40])


class Scoring(unittest.TestCase):

    def test_truth_and_margins(self):
        table = score.truth(IMAGE)
        self.assertEqual(set(table), INTERIOR)
        is_max, is_min, max_margin, _ = table[(1, 1)]
        self.assertTrue(is_max and not is_min)
        self.assertAlmostEqual(max_margin, 0.003)
        _, is_min, _, min_margin = table[(2, 2)]
        self.assertTrue(is_min)
        self.assertAlmostEqual(min_margin, 0.020)

    def test_perfect_flags(self):
        flags = {rc: (False, False) for rc in INTERIOR}
        flags[(1, 1)] = (True, False)
        flags[(2, 2)] = (False, True)
        result = score.score(IMAGE, flags)
        self.assertEqual((result.maxima, result.minima), (1, 1))
        self.assertEqual(result.max_hit_pct, 100.0)
        self.assertEqual(result.min_hit_pct, 100.0)
        self.assertEqual(result.false_flags, 0)

    def test_miss_and_false_flags(self):
        flags = {rc: (False, False) for rc in INTERIOR}
        flags[(1, 2)] = (True, False)       # beaten by 25 mV: false
        flags[(2, 1)] = (True, False)       # beaten by 3 mV: allowed
        result = score.score(IMAGE, flags)
        self.assertEqual(result.max_hit_pct, 0.0)
        self.assertEqual(result.min_hit_pct, 0.0)
        self.assertEqual(result.false_flags, 1)
        self.assertEqual(result.near_flags, 1)
        self.assertEqual((result.pixels, result.max_agree, result.min_agree), (4, 1, 3))

    def test_swapped_flags_are_caught(self):
        flags = {rc: (False, False) for rc in INTERIOR}
        flags[(1, 1)] = (False, True)
        flags[(2, 2)] = (True, False)
        result = score.score(IMAGE, flags)
        self.assertEqual(result.max_hit_pct, 0.0)
        self.assertEqual(result.false_flags, 2)

    def test_half_of_the_maxima(self):
        pixels = [[0.8] * 5 for _ in range(4)]
        pixels[1][1] = 0.9
        pixels[1][3] = 0.9
        flags = {(r, c): (False, False) for r in (1, 2) for c in (1, 2, 3)}
        flags[(1, 1)] = (True, False)
        result = score.score(pixels, flags)
        self.assertEqual(result.maxima, 2)
        self.assertEqual(result.max_hit_pct, 50.0)

    def test_tightest_in_both_orders(self):
        for tight, loose in (((1, 1), (1, 3)), ((1, 3), (1, 1))):
            pixels = [[0.8] * 5 for _ in range(3)]
            pixels[tight[0]][tight[1]] = 0.8004
            pixels[loose[0]][loose[1]] = 0.85
            maxima, _ = score.tightest(pixels, 1)
            self.assertEqual(maxima, [tight])


class Flags(unittest.TestCase):

    def test_reads_every_pixel(self):
        text = "1 1 1 0\n1 2 0 0\n2 1 0 0\n2 2 0 1\n"
        flags = score.read_flags(text, INTERIOR)
        self.assertEqual(flags[(1, 1)], (True, False))
        self.assertEqual(flags[(2, 2)], (False, True))

    def test_unknown_flag_fails(self):
        with self.assertRaises(score.ScoreError):
            score.read_flags("1 1 x 0\n1 2 0 0\n2 1 0 0\n2 2 0 1\n", INTERIOR)

    def test_missing_pixel_fails(self):
        with self.assertRaises(score.ScoreError):
            score.read_flags("1 1 1 0\n1 2 0 0\n2 1 0 0\n", INTERIOR)

    def test_repeated_pixel_fails(self):
        with self.assertRaises(score.ScoreError):
            score.read_flags("1 1 1 0\n1 1 1 0\n1 2 0 0\n2 1 0 0\n2 2 0 1\n", INTERIOR)

    def test_garbled_line_fails(self):
        with self.assertRaises(score.ScoreError):
            score.read_flags("1 1 1\n1 2 0 0\n2 1 0 0\n2 2 0 1\n", INTERIOR)


class TestImage(unittest.TestCase):

    def test_committed_image_matches_its_generator(self):
        sys.path.insert(0, str(ROOT / "tests" / "cases"))
        import test_image
        volts = test_image.to_volts(test_image.smoothed_noise())
        committed = score.read_image(ROOT / "tests" / "cases" / "test_image.txt")
        self.assertEqual((len(committed), len(committed[0])), (128, 128))
        worst = max(abs(committed[r][c] - volts[r][c]) for r in range(128) for c in range(128))
        self.assertLess(worst, 1e-12)


if __name__ == "__main__":
    unittest.main()
