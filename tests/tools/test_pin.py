"""Tests of the pin bench's figures and netlist handling in benches/pin.py"""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import pin  # noqa: E402

BLOCK = """XDINP in grd dpantenna w=27.78u l=1.26u m=2
XCLAMPN grd offn vss vss sg13_hv_nmos w=88u l=0.6u ng=20
XOFFN offn vss vss rppd w=0.5u l=3.54u
XCLAMPP grd offp vdd vdd sg13_hv_pmos w=266.4u l=0.6u ng=40
XOFFP offp vdd vdd rppd w=0.5u l=12.9u
XDIODEVSS vss grd dantenna w=27.78u l=1.26u m=3
XDIODEVDD grd vdd dpantenna w=27.78u l=1.26u m=3
XRFEED vpark grd vss rppd w=0.5u l=39u""".splitlines()


def merged(above, below, feed=0.7e-9):
    return {"in_above": above, "in_below": below, "feed": feed, "offset": -12e-6}


class FiguresTest(unittest.TestCase):
    def test_larger_leak_first(self):
        values = pin.figures(merged(-0.3e-12, 0.1e-12), merged(0, 0), {"hold": 1e-4})
        self.assertAlmostEqual(values["leak_pa"], -0.3)

    def test_larger_leak_last(self):
        values = pin.figures(merged(0.1e-12, 0.3e-12), merged(0, 0), {"hold": 1e-4})
        self.assertAlmostEqual(values["leak_pa"], 0.3)

    def test_agreement_against_the_full_cell(self):
        values = pin.figures(merged(0, 0, 0.66e-9), merged(0, 0, 0.6e-9), {"hold": -2e-3})
        self.assertAlmostEqual(values["agreement_pct"], 10)
        self.assertAlmostEqual(values["primary_full_na"], 0.6)
        self.assertAlmostEqual(values["hold_mv"], 2)

    def test_full_cell_without_feed_current_fails(self):
        with self.assertRaises(SystemExit):
            pin.figures(merged(0, 0), merged(0, 0, 0.0), {"hold": 1e-4})

    def test_unfinished_figure_fails(self):
        with self.assertRaises(SystemExit):
            pin.figures(merged(float("nan"), 0), merged(0, 0), {"hold": 1e-4})


class NetlistTest(unittest.TestCase):
    def test_full_form_swaps_the_primary_for_the_kit_cell(self):
        lines = pin.full_form(BLOCK)
        self.assertEqual([line.split()[0] for line in lines], ["XDINP", "XRFEED", "xio"])
        self.assertTrue(lines[-1].endswith("sg13g2_IOPadAnalog"))

    def test_missing_primary_device_fails(self):
        with self.assertRaises(SystemExit):
            pin.full_form([line for line in BLOCK if not line.startswith("XDIODEVDD")])

    def test_sense_sources_on_diodes_and_feed(self):
        lines, senses = pin.sensed(BLOCK)
        self.assertEqual(sorted(senses), ["xdinp", "xdiodevdd", "xdiodevss", "xrfeed"])
        self.assertIn("vsense_xdinp in sense_xdinp 0", lines)

    def test_missing_feed_fails(self):
        with self.assertRaises(SystemExit):
            pin.sensed([line for line in BLOCK if not line.startswith("XRFEED")])


if __name__ == "__main__":
    unittest.main()
