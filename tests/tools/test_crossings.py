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


ROOT = Path(__file__).resolve().parents[2]
CONFIG_TEXT = (ROOT / crossings.CONFIG).read_text()
LISTED, DRAWN = crossings.library(CONFIG_TEXT)
CHANNEL_CELLS = """* The cells of bench full_scale
* muna_core, extracted by Magic
.subckt muna_core vdd vss in
.ends muna_core
* sg13g2_buf_2
* muna_pin
* muna_drivers
* muna_bias
* muna_buffer
* muna_comparator
"""


def used(bench):
    return crossings.cells_used(crossings.deck_of(CONFIG_TEXT, bench).read_text(), DRAWN)


class NetlistTest(unittest.TestCase):
    def test_the_core_is_drawn(self):
        self.assertEqual(DRAWN, {"muna_core"})
        self.assertIn("muna_pin", LISTED)

    def test_channel_deck_holds_the_extracted_core_and_the_pin_schematic(self):
        cells = used("full_scale")
        self.assertIn("muna_core", cells)
        self.assertIn("muna_pin", cells)
        self.assertNotIn("muna_ota", cells)
        text = crossings.netlist_text(cells, DRAWN)
        self.assertTrue(text.startswith("extracted muna_core with schematic "))
        self.assertIn("muna_pin", text)
        self.assertNotIn("muna_core", text.split(" with ")[1])

    def test_core_bench_holds_the_extracted_core(self):
        text = crossings.netlist_text(used("core"), DRAWN)
        self.assertEqual(text, "extracted muna_core with schematic muna_bias, muna_buffer, muna_drivers")

    def test_block_benches_are_schematics(self):
        for bench in crossings.BLOCKS[:-1]:
            with self.subTest(bench=bench):
                text = crossings.netlist_text(used(bench), DRAWN)
                self.assertTrue(text.startswith("schematic "), text)
                self.assertNotIn("extracted", text)
        self.assertEqual(crossings.netlist_text(used("ota_dc"), DRAWN), "schematic muna_bias, muna_ota")

    def test_run_netlist_agrees(self):
        cells = crossings.run_cells(CHANNEL_CELLS)
        self.assertEqual(cells["muna_core"], True)
        self.assertEqual(cells["muna_pin"], False)
        self.assertNotIn("sg13g2_buf_2", cells)
        crossings.check_netlist(cells, used("full_scale"), LISTED, DRAWN)
        crossings.check_netlist(crossings.run_cells("* The cells of bench ota_dc\n* muna_bias\n"), used("ota_dc"),
                                LISTED, DRAWN)

    def test_core_from_its_schematic_fails(self):
        cells = crossings.run_cells(CHANNEL_CELLS.replace("* muna_core, extracted by Magic", "* muna_core"))
        with self.assertRaisesRegex(ValueError, "took muna_core from its schematic"):
            crossings.check_netlist(cells, used("full_scale"), LISTED, DRAWN)

    def test_missing_or_extra_cell_fails(self):
        cells = crossings.run_cells(CHANNEL_CELLS.replace("* muna_pin\n", ""))
        with self.assertRaisesRegex(ValueError, "lacks muna_pin"):
            crossings.check_netlist(cells, used("full_scale"), LISTED, DRAWN)
        cells = crossings.run_cells("* The cells of bench ota_dc\n* muna_bias\n* muna_core, extracted by Magic\n")
        with self.assertRaisesRegex(ValueError, "holds muna_core"):
            crossings.check_netlist(cells, used("ota_dc"), LISTED, DRAWN)

    def test_other_file_fails(self):
        with self.assertRaisesRegex(ValueError, "does not begin"):
            crossings.run_cells("* muna_core, extracted by Magic\n")

    def test_status_leaves_out_the_schematic_phrase(self):
        self.assertEqual(crossings.status_word("met on the schematic"), "met")
        self.assertEqual(crossings.status_word("missed on the schematic"), "missed")
        self.assertEqual(crossings.status_word("met"), "met")

    def test_header_names_the_tree_and_the_netlist_column(self):
        text = "\n".join(crossings.header("the tree of commit 121ec60"))
        self.assertIn("from the runs on the tree of commit 121ec60.", " ".join(text.split()))
        self.assertIn("| bench | crossing | netlist | row |", text)
        self.assertFalse(any("on the schematic" in line for line in text.splitlines() if line.startswith("|")))


if __name__ == "__main__":
    unittest.main()
