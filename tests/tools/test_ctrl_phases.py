"""The noise estimate's phase table against the controller's RTL, and the check of its edge order"""
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

SOURCES = [ROOT / "rtl" / "muna_ctrl.sv", ROOT / "tests" / "ctrl" / "tb_phases.sv"]
HALF_CYCLE_NS = 500.0


def table_with(changes):
    """PHASES with some half cycles replaced, keyed by (cycle, half)"""
    rows = [row.split() for row in noise.PHASES]
    for (cycle, half), state in changes.items():
        rows[cycle][half] = state
    return tuple(" ".join(row) for row in rows)


class ControllerTableTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.output = None
        cls.problem = None
        if not (shutil.which("iverilog") and shutil.which("vvp")):
            cls.problem = "iverilog or vvp is not on the path"
            return
        image = Path(cls.folder.name) / "tb_phases"
        built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                               capture_output=True, text=True)
        if built.returncode != 0:
            cls.problem = f"iverilog failed:\n{built.stdout}{built.stderr}"
            return
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
        if done.returncode != 0 or "done" not in done.stdout.split():
            cls.problem = f"vvp failed:\n{done.stdout}{done.stderr}"
            return
        cls.output = done.stdout

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def setUp(self):
        if self.problem:
            self.fail(self.problem)

    def test_states_match_the_table(self):
        states = re.findall(r"^state (\d+) (\d) ([01]{5})$", self.output, re.M)
        self.assertEqual(len(states), 2 * noise.CYCLES)
        recorded = [(int(cycle), int(half), state) for cycle, half, state in states]
        expected = [(cycle, half, state) for cycle, row in enumerate(noise.PHASES)
                    for half, state in enumerate(row.split())]
        self.assertEqual(recorded, expected)

    def test_edges_match_the_table(self):
        # a switch may settle through several events at one instant; the last one holds
        final = {}
        for time, state in re.findall(r"^edge (\S+) ([01]{5})$", self.output, re.M):
            final[float(time)] = state
        for time in final:
            self.assertAlmostEqual(time / HALF_CYCLE_NS, round(time / HALF_CYCLE_NS), delta=1e-6,
                                   msg=f"edge at {time} ns lies off a clock edge")
        recorded = {round(time / HALF_CYCLE_NS): state for time, state in final.items()}
        halves = ["".join(map(str, state)) for state in noise.half_cycles(noise.PHASES)]
        expected = {index: state for index, state in enumerate(halves) if state != halves[index - 1]}
        self.assertEqual(recorded, expected)


class PhaseOrderTest(unittest.TestCase):
    def test_controller_table_is_modelled(self):
        order = noise.phase_order(noise.PHASES)
        self.assertEqual([order[name] for name in ("settle_island", "settle_loop", "settle_input", "reset_island",
                                                   "reset_cf", "dummy_node", "auto_zero", "integrate_input")],
                         [6, 7, 20, 26, 27, 28, 30, 0])
        self.assertAlmostEqual(order["input_lag"] / noise.CYCLE, 50, 9)
        self.assertAlmostEqual(order["island_lag"] / noise.CYCLE, 10, 9)

    def test_s1d_leading_s1_fails(self):
        # S1d opens at the falling edge before S1 opens into cycles 0 and 10, and closes at the
        # falling edge before S1 closes into integrate
        leading = table_with({(9, 1): "10000", (59, 1): "10000", (16, 1): "01000"})
        with self.assertRaisesRegex(noise.NoiseError, "while S1 stays closed|on the same edge"):
            noise.phase_order(leading)
        with self.assertRaisesRegex(noise.NoiseError, "S1d opens at mid-cycle 9 while S1 stays closed"):
            noise.phase_order(table_with({(9, 1): "10000"}))

    def test_s1d_leading_only_into_integrate_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "S1d closes"):
            noise.phase_order(table_with({(16, 1): "01000"}))

    def test_s1_opening_alone_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "S1 opens .* while S1d stays closed"):
            noise.phase_order(table_with({(10, 0): "01000"}))

    def test_s2_opening_with_s2d_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "S2 and S2d open at the edge into cycle 3"):
            noise.phase_order(table_with({(3, 0): "11000"}))
        with self.assertRaisesRegex(noise.NoiseError, "S2 and S2d open at the edge into cycle 13"):
            noise.phase_order(table_with({(13, 0): "01001"}))

    def test_s2_opening_before_s2d_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "do not model"):
            noise.phase_order(table_with({(3, 0): "11010", (3, 1): "11000"}))

    def test_island_reset_moved_fails(self):
        # the settle reset ending half a cycle late makes 9.5 cycles between the island's resets
        with self.assertRaisesRegex(noise.NoiseError, "9.5 cycles"):
            noise.phase_order(table_with({(3, 0): "11110", (3, 1): "11100"}))

    def test_s4_opening_before_s1d_fails(self):
        with self.assertRaisesRegex(noise.NoiseError, "do not model"):
            noise.phase_order(table_with({(14, 0): "01000", (14, 1): "01000"}))

    def test_malformed_table_fails(self):
        for table in (noise.PHASES[:-1], ("00000",) * 60, ("00000 000x0",) * 60, ("0000 0000",) * 60,
                      noise.PHASES + noise.PHASES[-1:]):
            with self.assertRaises(noise.NoiseError):
                noise.phase_order(table)


if __name__ == "__main__":
    unittest.main()
