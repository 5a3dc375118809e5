# ----------------------------------------------------------------------------
# test_multiplier.py   Explicit MIM multipliers in an extracted netlist
# ----------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))

from multiplier import explicit, main  # noqa: E402

NETLIST = """* frontend, extracted by Magic
.subckt frontend vdd vss pixel node
X14 node vss cap_cmim l=7u w=7u
X27 pixel vss cap_cmim l=18u w=18u m=2
X1 node pixel vss vss sg13_lv_nmos w=0.8u l=1.8u
C0 node vss 1.5f
.ends
"""


class Explicit(unittest.TestCase):
    def test_only_bare_capacitors(self):
        text, count = explicit(NETLIST)
        lines = text.splitlines()
        self.assertEqual(count, 1)
        self.assertIn("X14 node vss cap_cmim l=7u w=7u m=1", lines)
        self.assertIn("X27 pixel vss cap_cmim l=18u w=18u m=2", lines)
        self.assertIn("X1 node pixel vss vss sg13_lv_nmos w=0.8u l=1.8u", lines)

    def test_not_a_netlist(self):
        with self.assertRaises(ValueError):
            explicit("X14 node vss cap_cmim l=7u w=7u\n")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(main([str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice")]), 1)

    def test_nothing_to_write_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "in.spice"
            source.write_text(NETLIST.replace("w=7u\n", "w=7u m=1\n"))
            self.assertEqual(main([str(source), str(Path(folder) / "out.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
