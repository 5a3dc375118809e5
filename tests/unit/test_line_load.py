# ----------------------------------------------------------------------------
# test_line_load.py   Cut-down pixel line load
# ----------------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from line_load import LoadError, cut, main  # noqa: E402

NETLIST = """* frontend, extracted by Magic
.subckt frontend vdd vss pixel precharge_n evaluate force arrival
X0 arrival falling vdd vdd sg13_lv_pmos w=2u l=0.13u
X1 drain pixel vss vss sg13_lv_nmos w=0.8u l=1.8u
X2 node enable drain vss sg13_lv_nmos w=1.5u l=0.8u
X3 enable falling evaluate vss sg13_lv_nmos w=0.5u l=0.13u
X4 node precharge_n vdd vdd sg13_lv_pmos w=2u l=0.13u
X5 sense node vdd vdd sg13_lv_pmos w=4u l=0.8u
X6 vss precharge sense vss sg13_lv_nmos w=0.3u l=1u
X7 precharge precharge_n vss vss sg13_lv_nmos w=0.3u l=0.13u
X8 vdd sharp sense vdd sg13_lv_pmos w=1u l=0.13u
X9 sharp sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u
X10 node vss cap_cmim l=7u w=7u
X11 pixel vss cap_cmim l=18u w=18u m=1
C0 node sharp 1.5f
C1 pixel arrival 0.2f
C2 falling rising 0.3f
C3 drain vss 0.4f
.ends
"""


def devices(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line and line[0] in "XC"}


class Cut(unittest.TestCase):
    def setUp(self):
        self.text, self.count = cut(NETLIST)
        self.devices = devices(self.text)

    def test_discharge_path_kept(self):
        self.assertEqual(self.count, 7)
        self.assertEqual(sorted(self.devices),
                         ["C0", "C1", "C3", "X1", "X10", "X11", "X2", "X4", "X5", "X6", "X7", "X8"])

    def test_buffers_and_cascode_gate_dropped(self):
        self.assertNotIn("X0", self.devices)
        self.assertNotIn("X3", self.devices)
        self.assertNotIn("X9", self.devices)
        self.assertNotIn("C2", self.devices)

    def test_cascode_gate_and_latch_tied_off(self):
        self.assertEqual(self.devices["X2"][:4], ["node", "evaluate", "drain", "vss"])
        self.assertEqual(self.devices["X8"][:4], ["vdd", "vdd", "sense", "vdd"])

    def test_wiring_to_dropped_nets(self):
        self.assertEqual(self.devices["C0"], ["node", "vdd", "1.5f"])
        self.assertEqual(self.devices["C1"], ["pixel", "arrival", "0.2f"])

    def test_capacitor_multipliers(self):
        self.assertEqual(self.devices["X10"], ["node", "vss", "cap_cmim", "l=7u", "w=7u", "m=1"])
        self.assertEqual(self.devices["X11"], ["pixel", "vss", "cap_cmim", "l=18u", "w=18u", "m=1"])

    def test_subcircuit_name(self):
        self.assertIn(".subckt line_load vdd vss pixel precharge_n evaluate force arrival", self.text)
        self.assertTrue(self.text.rstrip().endswith(".ends line_load"))


class Refusals(unittest.TestCase):
    def test_untied_net_fails(self):
        with self.assertRaises(LoadError):
            cut(NETLIST.replace("X2 node enable drain", "X2 node hold drain"))

    def test_other_ports_fail(self):
        with self.assertRaises(LoadError):
            cut(NETLIST.replace("force arrival", "force"))

    def test_no_pixel_device_fails(self):
        with self.assertRaises(LoadError):
            cut(NETLIST.replace("X1 drain pixel vss", "X1 drain node vss"))

    def test_garbled_line_fails(self):
        with self.assertRaises(LoadError):
            cut(NETLIST.replace("X2 node enable drain vss sg13_lv_nmos w=1.5u l=0.8u", "X2 node sg13_lv_nmos"))

    def test_not_a_netlist_fails(self):
        with self.assertRaises(LoadError):
            cut("X1 drain pixel vss vss sg13_lv_nmos w=0.8u l=1.8u\n")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(main([str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
