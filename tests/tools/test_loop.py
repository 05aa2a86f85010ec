"""Tests of the loop cut in benches/loop.py"""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import loop  # noqa: E402

SCHEMATIC = """.subckt muna_switches vss in sum dum int azo vcm phi1_h phi1d_h rst_h phi2_h
XS2 int rst_h sum vss sg13_hv_nmos w=4u l=0.45u
.ends muna_switches
.subckt muna_core vdd vss in sum dum int azo vcm phi1_h phi1d_h rst_h phi2_h vbp vcp vcn vbn
XSW vss in sum dum int azo vcm phi1_h phi1d_h rst_h phi2_h muna_switches
XOTA vdd vss sum dum int vbp vcp vcn vbn muna_ota
.ends muna_core
"""

EXTRACTED = """* muna_core, extracted
.subckt muna_core vdd vss in sum dum int azo vcm phi1_h phi1d_h rst_h phi2_h vbp vcp vcn vbn
X0 int vcn xota_foldr vss sg13_hv_nmos w=8u l=2u
X1 xota_foldr vcn int vss sg13_hv_nmos w=8u l=2u
X2 int vcp xota_srcr vdd sg13_hv_pmos w=16u
+ l=2u
X3 sum rst_h int vss sg13_hv_nmos w=4u l=0.45u
C0 int vss 1.2e-13
.ends muna_core
"""


class OpenCoreTest(unittest.TestCase):
    def test_schematic_instance_is_cut(self):
        core = loop.open_core(SCHEMATIC)
        self.assertIn(".subckt muna_core_open vdd vss in sum dum int azo vcm phi1_h phi1d_h rst_h phi2_h "
                      "vbp vcp vcn vbn into", core)
        self.assertIn("XOTA vdd vss sum dum into vbp vcp vcn vbn muna_ota", core)
        self.assertIn("XSW vss in sum dum int azo", core)

    def test_extracted_output_devices_are_cut_and_nothing_else(self):
        core = loop.open_core(EXTRACTED)
        self.assertIn("X0 into vcn xota_foldr vss sg13_hv_nmos", core)
        self.assertIn("X1 xota_foldr vcn into vss sg13_hv_nmos", core)
        self.assertIn("X2 into vcp xota_srcr vdd sg13_hv_pmos w=16u l=2u", core)
        self.assertIn("X3 sum rst_h int vss sg13_hv_nmos", core)
        self.assertIn("C0 int vss 1.2e-13", core)

    def test_only_one_side_found_fails(self):
        with self.assertRaises(SystemExit):
            loop.open_core(EXTRACTED.replace("X2 int vcp", "X2 other vcp"))

    def test_missing_core_fails(self):
        with self.assertRaises(SystemExit):
            loop.open_core(SCHEMATIC.replace("muna_core", "other_core"))


if __name__ == "__main__":
    unittest.main()
