"""Tests of the integration and readers in model/noise.py"""
import math
import struct
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import noise  # noqa: E402

GRID = [0.1 * 10 ** (index / 20) for index in range(201)]

SCHEMATIC = """.subckt muna_switches vss in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h
XS1A in phi1_h mid vss sg13_hv_nmos w=4u l=0.45u
XS1B mid phi1_h sum vss sg13_hv_nmos w=4u l=0.45u
XS1DA dumin phi1d_h midd vss sg13_hv_nmos w=4u l=0.45u
XS1DB midd phi1d_h dum vss sg13_hv_nmos w=4u l=0.45u
XCDUM1 dumin vss cap_cmim w=25.77u l=25.77u
XS2 int rst_h sum vss sg13_hv_nmos w=4u l=0.45u
XS2D vcm rstd_h dum vss sg13_hv_nmos w=4u l=0.45u
XS4 vcm phi2_h azo vss sg13_hv_nmos w=2u l=0.45u
.ends muna_switches
.subckt muna_ota vdd vss sum dum int vbp vcp vcn vbn
XMI1 foldr sum tail tail sg13_hv_pmos w=112u l=1u ng=8
.ends muna_ota
.subckt muna_core vdd vss in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h vbp vcp vcn vbn
XSW vss in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h muna_switches
XOTA vdd vss sum dum int vbp vcp vcn vbn muna_ota
.ends muna_core
"""

# flat, with the S2 that ties int to sum written with its nodes the other way round
EXTRACTED = """.subckt muna_core vdd vss in sum dum int azo vcm phi1_h phi1d_h rst_h rstd_h phi2_h vbp vcp vcn vbn
X0 sum phi1_h xsw_mid vss sg13_hv_nmos ad=1.36p pd=8.68u
+ as=1.36p ps=8.68u w=4u l=0.45u
X1 xsw_dumin phi1d_h xsw_midd vss sg13_hv_nmos w=4u l=0.45u
X2 sum rst_h int vss sg13_hv_nmos w=4u l=0.45u
X3 dum rstd_h vcm vss sg13_hv_nmos w=4u l=0.45u
X4 vcm phi2_h azo vss sg13_hv_nmos w=2u l=0.45u
X5 xota_foldl dum xota_tail xota_tail sg13_hv_pmos w=14u l=1u
X6 xsw_dumin vss cap_cmim l=25.77u w=25.77u
Cw0 dum int 2.8f
.ends muna_core
"""


def write_raw(path, names, rows, plotname="Noise Spectral Density Curves", cut=0):
    head = ["Title: test", f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body[:len(body) - cut])


class PairVarianceTest(unittest.TestCase):
    def test_single_level_is_the_integral(self):
        flat = [1e-12] * len(GRID)
        self.assertAlmostEqual(noise.pair_variance(GRID, flat, None, 0.0, 0.1, 1e6) / (1e-12 * (1e6 - 0.1)), 1, 9)

    def test_white_difference_doubles_the_power(self):
        flat = [1e-12] * len(GRID)
        single = noise.pair_variance(GRID, flat, None, 0.0, 0.1, 1e6)
        pair = noise.pair_variance(GRID, flat, flat, 50e-6, 0.1, 1e6)
        self.assertAlmostEqual(pair / single, 2, 2)

    def test_slow_noise_cancels_in_the_difference(self):
        slow = [1e-12 / value if value < 10 else 0.0 for value in GRID]
        single = noise.pair_variance(GRID, slow, None, 0.0, 0.1, 1e9)
        pair = noise.pair_variance(GRID, slow, slow, 50e-6, 0.1, 1e9)
        self.assertLess(pair, 1e-6 * single)

    def test_lag_sets_the_sign_of_the_correlation(self):
        tone = [1e-12 if 9e3 < value < 11e3 else 0.0 for value in GRID]
        single = noise.pair_variance(GRID, tone, None, 0.0, 0.1, 1e9)
        opposite = noise.pair_variance(GRID, tone, tone, 50e-6, 0.1, 1e9)
        same = noise.pair_variance(GRID, tone, tone, 100e-6, 0.1, 1e9)
        self.assertGreater(opposite / single, 3.5)
        self.assertLess(same / single, 0.5)

    def test_unequal_levels_in_both_orders(self):
        small = [1e-12] * len(GRID)
        large = [9e-12] * len(GRID)
        one = noise.pair_variance(GRID, small, large, 50e-6, 0.1, 1e6)
        other = noise.pair_variance(GRID, large, small, 50e-6, 0.1, 1e6)
        self.assertAlmostEqual(one / other, 1, 9)
        self.assertAlmostEqual(one / (10e-12 * 1e6), 1, 2)

    def test_band_edges(self):
        flat = [1e-12] * len(GRID)
        self.assertAlmostEqual(noise.pair_variance(GRID, flat, None, 0.0, 1e3, 1e4) / (1e-12 * 9e3), 1, 9)


class FlickerTest(unittest.TestCase):
    def test_one_over_f(self):
        density, slope = noise.flicker(GRID, [16e-12 / value for value in GRID])
        self.assertAlmostEqual(density, 4e-6, 12)
        self.assertAlmostEqual(slope, -1, 6)

    def test_steeper_slope(self):
        _, slope = noise.flicker(GRID, [16e-12 / value ** 2 for value in GRID])
        self.assertAlmostEqual(slope, -2, 6)

    def test_no_point_at_one_hertz_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.flicker([value * 1.05 for value in GRID], [1.0] * len(GRID))

    def test_zero_density_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.flicker(GRID, [0.0] * len(GRID))

    def test_allan_floor(self):
        # 4.1 uV/sqrt(Hz) across 1 GOhm sits near 4.8 fA
        self.assertAlmostEqual(noise.allan_floor((4.1e-6 / 1e9) ** 2) * 1e15, 4.827, 3)


class ReferenceTest(unittest.TestCase):
    KT = noise.BOLTZMANN * 300.15

    def test_line_at_four_kt_r(self):
        thermal = 4 * self.KT * 1e3
        density, ratio = noise.line_density(GRID, [thermal] * len(GRID), self.KT)
        self.assertAlmostEqual(density * 1e9, 4.0714, 3)
        self.assertAlmostEqual(ratio, 1, 12)

    def test_line_off_by_two_fails(self):
        thermal = 4 * self.KT * 1e3
        for power in ([2 * thermal] * len(GRID), [thermal / 2] * len(GRID)):
            with self.assertRaises(noise.NoiseError):
                noise.line_density(GRID, power, self.KT)
        # the 10 kOhm line of the older fixture
        with self.assertRaises(noise.NoiseError):
            noise.line_density(GRID, [10 * thermal] * len(GRID), self.KT)

    def test_line_only_read_in_its_band(self):
        thermal = 4 * self.KT * 1e3
        shaped = [thermal if 1e4 <= value <= 1e6 * 1.000001 else thermal / 100 for value in GRID]
        _, ratio = noise.line_density(GRID, shaped, self.KT)
        self.assertAlmostEqual(ratio, 1, 12)
        shaped[GRID.index(min(GRID, key=lambda value: abs(value - 1e5)))] *= 1.05
        with self.assertRaises(noise.NoiseError):
            noise.line_density(GRID, shaped, self.KT)

    def test_known_answer(self):
        # 8 pA and 1.5 pA are 400 uV and 75 uV at int through 1 pF and 50 us
        figures = noise.reference_figures(4e-4 ** 2, 7.5e-5 ** 2, 5e-5 ** 2, 4e-9)
        self.assertAlmostEqual(figures["own_pa"], 8.0, 9)
        self.assertAlmostEqual(figures["vcm_pa"], 1.5, 9)
        self.assertAlmostEqual(figures["white_pa"], math.hypot(8.0, 1.5), 9)
        self.assertAlmostEqual(figures["vcm_pa_per_nv"], 0.375, 9)
        self.assertAlmostEqual(figures["vcm_band_pa_per_nv"], 0.25, 9)

    def test_factor_of_two(self):
        base = noise.reference_figures(4e-4 ** 2, 7.5e-5 ** 2, 5e-5 ** 2, 4e-9)
        # twice the density halves the term per nV, and four times the power doubles it
        self.assertAlmostEqual(noise.reference_figures(4e-4 ** 2, 7.5e-5 ** 2, 5e-5 ** 2, 8e-9)["vcm_pa_per_nv"]
                               / base["vcm_pa_per_nv"], 0.5, 9)
        self.assertAlmostEqual(noise.reference_figures(4e-4 ** 2, 4 * 7.5e-5 ** 2, 5e-5 ** 2, 4e-9)["vcm_pa"]
                               / base["vcm_pa"], 2, 9)
        self.assertNotAlmostEqual(base["white_pa"], 8.0 + 1.5, 3)

    def test_band_beyond_the_term_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.reference_figures(4e-4 ** 2, 5e-5 ** 2, 7.5e-5 ** 2, 4e-9)
        with self.assertRaises(noise.NoiseError):
            noise.reference_figures(4e-4 ** 2, 7.5e-5 ** 2, 5e-5 ** 2, 0.0)


class RawTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "run.raw"

    def tearDown(self):
        self.folder.cleanup()

    def test_known_file(self):
        write_raw(self.path, ["frequency", "onoise_spectrum", "onoise_r1"], [[1.0, 3.0, 2.0], [10.0, 5.0, 4.0]])
        vectors = noise.read_raw(self.path)
        self.assertEqual(vectors["frequency"], [1.0, 10.0])
        self.assertEqual(vectors["onoise_spectrum"], [3.0, 5.0])
        self.assertEqual(vectors["onoise_r1"], [2.0, 4.0])

    def test_truncated_file_fails(self):
        write_raw(self.path, ["frequency", "onoise_spectrum"], [[1.0, 3.0], [10.0, 5.0]], cut=8)
        with self.assertRaises(noise.NoiseError):
            noise.read_raw(self.path)

    def test_other_plot_fails(self):
        write_raw(self.path, ["frequency", "onoise_total"], [[1.0, 3.0]], plotname="Integrated Noise")
        with self.assertRaises(noise.NoiseError):
            noise.read_raw(self.path)

    def test_text_file_fails(self):
        self.path.write_text("Title: test\nValues:\n0 1.0\n")
        with self.assertRaises(noise.NoiseError):
            noise.read_raw(self.path)


class DevicePowersTest(unittest.TestCase):
    def vectors(self, first, second, total):
        return {"frequency": [1.0], "onoise_spectrum": [total], "onoise_n.x1.nmos": [first],
                "onoise_n.x1.nmos_idid": [first], "onoise_r.x2.r1": [second], "onoise_r.x2.r1_thermal": [second]}

    def test_components_are_not_devices(self):
        powers, total = noise.device_powers(self.vectors(3.0, 4.0, 5.0), "run")
        self.assertEqual(powers, {"n.x1.nmos": [9.0], "r.x2.r1": [16.0]})
        self.assertEqual(total, [25.0])

    def test_missing_source_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.device_powers(self.vectors(3.0, 4.0, 6.0), "run")

    def test_negative_or_nan_fails(self):
        for bad in (-3.0, math.nan):
            with self.assertRaises(noise.NoiseError):
                noise.device_powers(self.vectors(bad, 4.0, 5.0), "run")


class InputCurrentTest(unittest.TestCase):
    def test_whole_output_is_the_input_density(self):
        # 2 uV/sqrt(Hz) at the output for 1 mV/sqrt(Hz) of isrc, which is 1 pA/sqrt(Hz) into in
        self.assertAlmostEqual(noise.input_current(4e-12, 4e-12, 1e-3) / 1e-12, 1.0, places=9)

    def test_part_of_the_output_scales(self):
        self.assertAlmostEqual(noise.input_current(1e-12, 4e-12, 1e-3) / 0.5e-12, 1.0, places=9)

    def test_no_gain_fails(self):
        for output, referred in ((0.0, 1e-3), (4e-12, 0.0)):
            with self.assertRaises(noise.NoiseError):
                noise.input_current(1e-12, output, referred)


class GroupsTest(unittest.TestCase):
    def test_schematic(self):
        groups = noise.core_groups(SCHEMATIC)
        self.assertEqual(groups[("xsw", "xs1a")], "s1")
        self.assertEqual(groups[("xsw", "xs1db")], "s1d")
        self.assertEqual(groups[("xsw", "xs2")], "s2")
        self.assertEqual(groups[("xsw", "xs2d")], "s2d")
        self.assertEqual(groups[("xsw", "xs4")], "s4")
        self.assertEqual(groups[("xota", "xmi1")], "ota")
        self.assertEqual(groups[("xsw", "xcdum1")], "passive")
        self.assertEqual(noise.island_node(SCHEMATIC), "xcore.xsw.dumin")

    def test_extracted(self):
        groups = noise.core_groups(EXTRACTED)
        self.assertEqual([groups[(name,)] for name in ("x0", "x1", "x2", "x3", "x4", "x5", "x6")],
                         ["s1", "s1d", "s2", "s2d", "s4", "ota", "passive"])
        self.assertEqual(noise.island_node(EXTRACTED), "xcore.xsw_dumin")

    def test_noise_sources(self):
        groups = noise.core_groups(EXTRACTED)
        self.assertEqual(noise.group_of("n.xcore.x3.nsg13_hv_nmos", groups), "s2d")
        self.assertEqual(noise.group_of("r.xcore.x6.r1", groups), "passive")
        self.assertEqual(noise.group_of("r.xel.rvcm", groups), "vcm_line")
        self.assertEqual(noise.group_of("r.xel.rel", groups), "electrode")
        self.assertEqual(noise.group_of("n.xbuf.xm2.nsg13_hv_pmos", groups), "buffer")

    def test_unknown_source_fails(self):
        groups = noise.core_groups(EXTRACTED)
        for device in ("n.xcore.x99.nsg13_hv_nmos", "r.xcore.rw1", "r.rtop", "n.xnew.xm1.nsg13_hv_nmos"):
            with self.assertRaises(noise.NoiseError):
                noise.group_of(device, groups)

    def test_core_without_switches_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.core_groups(EXTRACTED.replace("phi1d_h xsw_midd", "vbn xsw_midd"))

    def test_missing_core_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.core_groups(SCHEMATIC.replace("muna_core", "muna_top"))


if __name__ == "__main__":
    unittest.main()
