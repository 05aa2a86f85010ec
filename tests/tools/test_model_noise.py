"""Tests of the model's noise path: each draw against the figure it was given"""
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import allan  # noqa: E402  (before numpy, so that its thread setting holds)
import numpy as np  # noqa: E402

SOURCES = [ROOT / "model" / "muna_model.sv", ROOT / "model" / "tb_allan.sv"]
NOMINAL = 1e-12 / 50e-6


class ModelNoiseTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.image = Path(cls.folder.name) / "tb_allan"
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.image), *map(str, SOURCES)], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def record(self, name, *plusargs):
        path = Path(self.folder.name) / f"{name}.txt"
        subprocess.run(["vvp", "-n", str(self.image), f"+record={path}", *plusargs], check=True,
                       capture_output=True)
        return allan.read_record(path)

    def test_noise_off_gives_the_equation(self):
        period, samples = self.record("quiet", "+count=4096", "+current=2e-9", "+cf=1.1e-12",
                                      "+gain_loss=0.01", "+i_leak=-3e-12", "+i_off=0.5e-12")
        expected = (2e-9 - 3e-12 + 0.5e-12) * 50e-6 / 1.1e-12 * 0.99 * NOMINAL
        self.assertAlmostEqual(period, 60e-6, delta=1e-12)
        self.assertTrue(np.all(np.abs(samples - expected) < 1e-6 * expected))

    def test_white_draw_has_its_rms(self):
        _, samples = self.record("white", "+count=200000", "+current=0", "+noise=1", "+white=9e-12",
                                 "+seed=5")
        # the rms of 200000 draws is within 0.16 % (1 sigma) of its figure
        self.assertAlmostEqual(np.std(samples) / 9e-12, 1.0, delta=0.01)
        self.assertAlmostEqual(np.mean(samples) / 9e-12, 0.0, delta=0.01)

    def test_flicker_draw_has_its_allan_floor(self):
        flicker_k = 1e-24
        _, samples = self.record("flicker", "+count=1000000", "+current=0", "+noise=1", "+white=0",
                                 f"+flicker_k={flicker_k}", "+seed=3")
        result = allan.analyse(samples, 60e-6)
        floor = math.sqrt(2 * math.log(2) * flicker_k)
        # well below the top pole at 10 Hz and well inside the 60 s record
        middle = (result.taus > 0.03) & (result.taus < 1.0)
        self.assertGreater(np.count_nonzero(middle), 3)
        for deviation in result.deviations[middle]:
            self.assertAlmostEqual(deviation / floor, 1.0, delta=0.2)

    def test_seed_repeats_and_differs(self):
        _, first = self.record("seed_a", "+count=1000", "+noise=1", "+white=9e-12", "+seed=7")
        _, again = self.record("seed_b", "+count=1000", "+noise=1", "+white=9e-12", "+seed=7")
        _, other = self.record("seed_c", "+count=1000", "+noise=1", "+white=9e-12", "+seed=8")
        self.assertTrue(np.array_equal(first, again))
        self.assertFalse(np.array_equal(first, other))


if __name__ == "__main__":
    unittest.main()
