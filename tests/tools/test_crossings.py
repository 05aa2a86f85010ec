"""Tests of the readers in tools/crossings.py"""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import crossings  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA gain | at least 70 | 94.1 | dB | slow_hot | 94.1 | 94.1 | met on the schematic |
| buffer margin | at least 60 | 58.2 | deg | fast_cold | 58.2 | 58.2 | missed on the schematic |
"""


class FiguresTest(unittest.TestCase):
    def test_known_line(self):
        output = "note\nota_dc slow_hot: offset_mv=-0.12, gain_db_min=94.1\nrow ...\n"
        self.assertEqual(crossings.figures(output, "ota_dc", "slow_hot"),
                         {"offset_mv": "-0.12", "gain_db_min": "94.1"})

    def test_range_of_values(self):
        output = "bias_start tt: start_us=1.4977e-06..1.4977\n"
        self.assertEqual(crossings.figures(output, "bias_start", "tt"), {"start_us": "1.4977e-06..1.4977"})

    def test_other_corner_is_not_taken(self):
        with self.assertRaises(ValueError):
            crossings.figures("ota_dc slow: gain_db_min=94.1\n", "ota_dc", "slow_hot")

    def test_missing_line_fails(self):
        with self.assertRaises(ValueError):
            crossings.figures("ngspice: fatal error\n", "ota_dc", "slow_hot")

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            crossings.figures("ota_dc tt: gain_db_min=nan\n", "ota_dc", "tt")

    def test_simulator_error_fails(self):
        with self.assertRaises(ValueError):
            crossings.figures("drivers tt: ngspice: Error: Transient op failed\n", "drivers", "tt")

    def test_garbled_item_fails(self):
        with self.assertRaises(ValueError):
            crossings.figures("ota_dc tt: gain_db_min 94\n", "ota_dc", "tt")


class RowsTest(unittest.TestCase):
    def test_both_statuses_kept_in_order(self):
        found = crossings.rows(TABLE)
        self.assertEqual([row[0] for row in found], ["OTA gain", "buffer margin"])
        self.assertEqual(found[1][2], "58.2")
        self.assertEqual(found[1][5], "missed on the schematic")

    def test_short_line_fails(self):
        with self.assertRaises(ValueError):
            crossings.rows(TABLE + "| broken | line |\n")


if __name__ == "__main__":
    unittest.main()
