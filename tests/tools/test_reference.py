"""Tests of the step's effect in benches/reference.py"""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import reference  # noqa: E402


class StepEffectTest(unittest.TestCase):
    def test_stepped_less_quiet(self):
        effect = reference.step_effect({"sample_pa": 2.5, "lift_mv": 1.0}, {"sample_pa": 0.5, "lift_mv": 0.0})
        self.assertAlmostEqual(effect, 2.0)

    def test_negative_effect(self):
        effect = reference.step_effect({"sample_pa": 0.5, "lift_mv": 1.0}, {"sample_pa": 2.5, "lift_mv": 0.0})
        self.assertAlmostEqual(effect, -2.0)

    def test_step_of_two_mv_fails(self):
        with self.assertRaises(SystemExit):
            reference.step_effect({"sample_pa": 2.5, "lift_mv": 2.0}, {"sample_pa": 0.5, "lift_mv": 0.0})

    def test_runs_swapped_fail(self):
        with self.assertRaises(SystemExit):
            reference.step_effect({"sample_pa": 0.5, "lift_mv": 0.0}, {"sample_pa": 2.5, "lift_mv": 1.0})


if __name__ == "__main__":
    unittest.main()
