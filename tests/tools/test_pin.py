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


ZAP_BLOCK = """XDINP in grd dpantenna w=27.78u l=1.26u m=2
XDINN grd in dantenna w=27.78u l=1.26u m=2
XCPAD in grd cap_cmim w=9.36u l=9.36u $ 132 fF
XCLAMPN grd offn vss vss sg13_hv_nmos w=88u l=0.6u ng=20
XOFFN offn vss vss rppd w=0.5u l=3.54u
XDIODEVSS vss grd dantenna w=27.78u l=1.26u m=3
XDIODEVDD grd vdd dpantenna w=27.78u l=1.26u m=3
XRFEED vpark grd vss rppd w=0.5u l=39u
XPARKA in pd parkmid grd sg13_hv_nmos w=1u l=0.45u
XISO grd grd vss isolbox w=10u l=34u""".splitlines()

CORE = ".subckt muna_core vdd vss in sum dum int azo vcm phi1_h phi1d_h rst_h phi2_h vbp vcp vcn vbn tail grd\n"


def zap_values(senses, pad=-1.0):
    """Currents that split a pad current of -1 A: 0.5 A through the diodes, 0.3 A through the park
    switch's drain, 0.2 A through S1A's, and on the rails 0.6 A from vss and 0.4 A from the clamp"""
    known = {"xdinp_0": -0.2, "xdinn_1": -0.3, "xcpad_0": 0.0, "xparka_0": -0.3, "core": -0.2,
             "xclampn_2": 0.1, "xclampn_3": 0.3, "xdiodevss_0": 0.6, "xdiodevdd_1": 0.0,
             "xrfeed_0": 0.0, "xrfeed_2": 0.0, "xiso_2": 0.0, "xisos1_2": 0.0, "xisos1d_2": 0.0,
             "xisopark_2": 0.0}
    values = {"pad": pad, "v_in": -2.1, "v_grd": -0.9}
    values.update({probe: known[probe] for probe in senses})
    return values


class ZapTest(unittest.TestCase):
    def setUp(self):
        lines = ZAP_BLOCK + ["XISOPARK grd grd vss isolbox w=4.5u l=5.9u"] + pin.CORE_WELLS
        self.block, self.senses = pin.zap_senses(lines)
        self.senses["core"] = ("in", "core", "in")

    def test_senses_on_in_and_on_the_rails_of_grd(self):
        self.assertEqual(self.senses["xdinn_1"], ("in", "xdinn", "in"))
        self.assertEqual(self.senses["xclampn_3"], ("rail", "xclampn", "vss"))
        self.assertNotIn("xoffn_1", self.senses)
        self.assertIn("vzap_xparka_0 in zap_xparka_0 0", self.block)
        self.assertIn("XPARKA zap_xparka_0 pd parkmid grd sg13_hv_nmos w=1u l=0.45u", self.block)

    def test_known_split(self):
        figures = pin.zap_figures(zap_values(self.senses), self.senses)
        self.assertAlmostEqual(figures["zap_in_diode_pct"], 50)
        self.assertAlmostEqual(figures["zap_park_pct"], 30)
        self.assertAlmostEqual(figures["zap_switch_pct"], 20)
        self.assertAlmostEqual(figures["zap_vss_diode_pct"], 60)
        self.assertAlmostEqual(figures["zap_clamp_pct"], 40)
        self.assertAlmostEqual(figures["zap_in_v"], -2.1)

    def test_unbalanced_currents_fail(self):
        values = zap_values(self.senses)
        values["core"] = -0.5
        with self.assertRaises(SystemExit):
            pin.zap_figures(values, self.senses)

    def test_missing_pulse_fails(self):
        with self.assertRaises(SystemExit):
            pin.zap_figures(zap_values(self.senses, pad=float("nan")), self.senses)

    def test_core_instance_by_port_name(self):
        lines = pin.core_instance(CORE)
        self.assertEqual(lines[1], "xcore vdd 0 core_in core_sum core_dum core_int core_azo vpark vdd vdd 0 0 "
                                   "vdd vdd 0 0 core_tail grd muna_core")

    def test_core_with_other_ports_fails(self):
        with self.assertRaises(SystemExit):
            pin.core_instance(CORE.replace(" grd", " guard"))


if __name__ == "__main__":
    unittest.main()
