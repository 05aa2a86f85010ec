"""Tests of the figure reader in tools/tolerance.py"""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import tolerance  # noqa: E402


class FigureTest(unittest.TestCase):
    def read(self, text, name):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text(text)
            return tolerance.figure(log, name)

    def test_known_answer(self):
        self.assertEqual(self.read("vzero = 1.6\ninput_pa = -6.130000000e+00\n", "input_pa"), -6.13)

    def test_last_value_counts(self):
        self.assertEqual(self.read("inl_pct = 0.5\ninl_pct = 2.5e-03\n", "inl_pct"), 0.0025)

    def test_prefix_is_not_the_figure(self):
        with self.assertRaises(SystemExit):
            self.read("input_pa_raw = 3.0\n", "input_pa")

    def test_missing_figure_fails(self):
        with self.assertRaises(SystemExit):
            self.read("Error: measure failed\n", "input_pa")

    def test_nan_figure_fails(self):
        with self.assertRaises(SystemExit):
            self.read("input_pa = nan\n", "input_pa")

    def test_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            self.read("input_pa = nan-ish\n", "input_pa")


if __name__ == "__main__":
    unittest.main()
