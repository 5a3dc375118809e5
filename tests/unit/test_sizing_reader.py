# ----------------------------------------------------------------------------
# test_sizing_reader.py   Front-end reader of the sizing scripts
# ----------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "sizing"))

from branch import FRONTEND, read_frontend  # noqa: E402


class ReadFrontend(unittest.TestCase):
    def test_committed_cell(self):
        design = read_frontend()
        self.assertEqual((design["segments"], design["width"], design["length"]), (6, 0.8, 1.8))
        self.assertEqual((design["pixel_cap"]["width"], design["pixel_cap"]["length"]), (18.0, 18.0))
        self.assertLess(design["node_cap"]["width"], 18.0)
        self.assertEqual((design["trip"]["width"], design["trip"]["length"], design["trip"]["fingers"]),
                         (16.0, 0.8, 4))
        self.assertEqual(design["nets"], {"vdd": "vdd", "vss": "vss", "node": "node",
                                          "drain": "drain", "sense": "sense"})
        self.assertEqual(sorted(d[0] for d in design["sense_devices"]),
                         ["xmn_b1", "xmn_clear", "xmp_b1", "xmp_latch", "xmp_th"])

    def test_stop_through_the_cascode_gate(self):
        design = read_frontend()
        self.assertIsNone(design["stop"])
        self.assertEqual((design["cascode"]["width"], design["cascode"]["length"]), (1.5, 0.8))

    def test_series_stop_switch(self):
        text = FRONTEND.read_text()
        old = "xmn_eval    node     enable      drain "
        self.assertIn(old, text)
        text = text.replace(old, "xmn_eval    node     enable      cascode ", 1)
        text = text.replace(".ends frontend", "xmn_stop cascode falling drain vss sg13_lv_nmos w=2u l=0.13u\n.ends frontend")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "frontend.spice"
            path.write_text(text)
            design = read_frontend(path)
        self.assertEqual((design["stop"]["width"], design["stop"]["length"]), (2.0, 0.13))
        self.assertEqual(design["nets"]["drain"], "drain")

    def garbled(self, old, new):
        text = FRONTEND.read_text()
        self.assertIn(old, text)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "frontend.spice"
            path.write_text(text.replace(old, new, 1))
            with self.assertRaises(ValueError) as caught:
                read_frontend(path)
        return str(caught.exception)

    def test_garbled_netlists_fail(self):
        broken_chain = self.garbled("xmn_pix3    s2 ", "xmn_pix3    s9 ")
        self.assertIn("chain", broken_chain)
        inverter = self.garbled("xmn_clear   sense    precharge ", "xmn_clear   sense    node ")
        self.assertIn("nMOS gated by node", inverter)
        no_cap = self.garbled("xc_node ", "*xc_node ")
        self.assertIn("node cap_cmim", no_cap)


if __name__ == "__main__":
    unittest.main()
