"""Tests of tools/plots.py on small run folders written here"""
import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402

# conversion, current, zero level, signal level, flag, as the pattern deck prints them
PATTERN = ((1, 1e-9, 1.65, 1.60, 0), (2, 30e-9, 1.65, 0.40, 1), (3, 30e-9, 1.65, 0.40, 1), (4, 1e-9, 1.65, 1.60, 0))


def pattern_log(rows):
    return "".join(f"conversion {number}: {current:g} A, sample {zero:g} - {signal:g} V, flag {flag}, error 0.1 %\n"
                   for number, current, zero, signal, flag in rows)


class PatternTest(unittest.TestCase):
    def test_flagged_samples_leave_the_curve(self):
        rows = [(number, current, zero, signal, flag, 0.1) for number, current, zero, signal, flag in PATTERN]
        curve, flagged = plots.pattern_points(rows)
        self.assertEqual([point[0] for point in curve], [1, 2, 3, 4])
        self.assertAlmostEqual(curve[0][1], 1.0, places=6)
        self.assertTrue(math.isnan(curve[1][1]) and math.isnan(curve[2][1]))
        self.assertEqual([point[0] for point in flagged], [2, 3])
        self.assertAlmostEqual(flagged[0][1], 25.0, places=6)

    def test_plot_from_a_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder)
            (runs / "pattern" / "tt").mkdir(parents=True)
            (runs / "pattern" / "tt" / "run.log").write_text(pattern_log(PATTERN))
            plots.pattern_plot(runs, "test", runs, ["tt"])
            self.assertGreater((runs / "pattern.png").stat().st_size, 0)


class NoiseTest(unittest.TestCase):
    def write(self, runs, header, rows):
        folder = runs / "allan" / "tt"
        folder.mkdir(parents=True)
        (folder / "noise_spectrum.csv").write_text(header + "\n" + "\n".join(rows) + "\n")
        (folder / "command.log").write_text("noise_flicker_k = 1.6e-29\n")

    def test_current_density_plot(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder)
            self.write(runs, "frequency_hz,int_v_per_rthz,input_v_per_rthz,in_a_per_rthz",
                       ["1,1e-5,4e-6,4e-15", "10,3e-6,1.3e-6,1.3e-15"])
            plots.noise_plot(runs, "test", runs)
            self.assertGreater((runs / "noise.png").stat().st_size, 0)

    def test_spectrum_in_volts_only_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder)
            self.write(runs, "frequency_hz,int_v_per_rthz,input_v_per_rthz", ["1,1e-5,4e-6", "10,3e-6,1.3e-6"])
            with contextlib.redirect_stderr(io.StringIO()), self.assertRaisesRegex(SystemExit, "in_a_per_rthz"):
                plots.noise_plot(runs, "test", runs)
            self.assertFalse((runs / "noise.png").exists())


if __name__ == "__main__":
    unittest.main()
