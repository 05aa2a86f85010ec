"""Tests of the supply rejection figure in benches/ripple.py"""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import ripple  # noqa: E402


class WorstChangeTest(unittest.TestCase):
    def test_larger_change_first(self):
        self.assertAlmostEqual(ripple.worst_change([990.0, 985.0, 984.0], [984.0, 986.0, 984.0]), 6.0)

    def test_larger_change_last(self):
        self.assertAlmostEqual(ripple.worst_change([985.0, 980.0], [984.0, 986.0]), 6.0)

    def test_change_downward_counts(self):
        self.assertAlmostEqual(ripple.worst_change([975.0, 986.0], [984.0, 986.0]), 9.0)

    def test_unequal_runs_fail(self):
        with self.assertRaises(SystemExit):
            ripple.worst_change([985.0], [984.0, 986.0])

    def test_no_samples_fail(self):
        with self.assertRaises(SystemExit):
            ripple.worst_change([], [])


if __name__ == "__main__":
    unittest.main()
