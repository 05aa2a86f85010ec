"""Tests of tools/allan.py on records with a known answer"""
import contextlib
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import allan  # noqa: E402  (before numpy, so that its thread setting holds)
import numpy as np  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 60e-6
SIGMA = 9e-12
COUNT = 2 ** 17


def white(seed, count=COUNT):
    return np.random.default_rng(seed).normal(0, SIGMA, count)


def write_record(path, samples, period=PERIOD, count=None):
    with open(path, "w") as handle:
        handle.write(f"# muna allan record\n# period_s {period:.6e}\n# unit A\n"
                     f"# count {len(samples) if count is None else count}\n")
        np.savetxt(handle, samples, fmt="%.8e")
        handle.write(f"# end {len(samples)}\n")


def flicker(seed, count=COUNT):
    """1/f noise of unit rms, shaped over eight times the record so that it has no period of its own"""
    length = 8 * count
    frequencies = np.fft.rfftfreq(length)
    frequencies[0] = np.inf
    spectrum = np.fft.rfft(np.random.default_rng(seed).normal(0, 1, length)) / np.sqrt(frequencies)
    samples = np.fft.irfft(spectrum, length)[:count]
    return samples / samples.std()


def slope(result):
    # weighted by the degrees of freedom, so the few long averages don't swing the fit
    return np.polyfit(np.log10(result.taus), np.log10(result.deviations), 1, w=np.sqrt(result.edfs))[0]


def end_slope(result, points):
    return np.polyfit(np.log10(result.taus[-points:]), np.log10(result.deviations[-points:]), 1)[0]


def matches_white(taus, deviations_fa, sigma_fa, period):
    """Averaging times in octaves of the period, and sigma itself at the first of them"""
    expected = period * 2.0 ** np.arange(len(taus))
    return bool(np.allclose(taus, expected, rtol=1e-6, atol=0)
                and abs(deviations_fa[0] / sigma_fa - 1) < 0.02)


class RecordTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def case(self, name):
        """A case from tests/cases without its first line, which says what the case is"""
        path = Path(self.folder.name) / name
        path.write_text((CASES / name).read_text().split("\n", 1)[1])
        return path

    def text(self, body):
        path = Path(self.folder.name) / "record.txt"
        path.write_text(body)
        return path

    def assertRejected(self, path, message):
        with self.assertRaisesRegex(allan.RecordError, message):
            allan.read_record(path)

    def assertMainFails(self, path, message):
        errors = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()) as output, contextlib.redirect_stderr(errors):
            self.assertEqual(allan.main([str(path)]), 1)
        self.assertEqual(output.getvalue(), "")
        self.assertIn(message, errors.getvalue())

    def assertCommandFails(self, path, message):
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "allan.py"), str(path)],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn(message, done.stderr)
        self.assertNotIn("Traceback", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_truncated_record_fails_on_the_command_line(self):
        self.assertCommandFails(self.case("allan_truncated.txt"), "count 8 but the record holds 6 samples")

    def test_cut_last_line_fails(self):
        path = self.case("allan_cut_line.txt")
        self.assertFalse(path.read_bytes().endswith(b"\n"))
        self.assertRejected(path, "last line has no newline")
        self.assertMainFails(path, "last line has no newline")

    def test_cut_inside_a_long_record_fails(self):
        # two bytes off the end of a record leave its last line inside a number
        path = Path(self.folder.name) / "record.txt"
        write_record(path, white(4, 4096))
        path.write_bytes(path.read_bytes()[:-len("# end 4096\n")][:-2])
        self.assertRejected(path, "last line has no newline")

    def test_value_beyond_range_fails(self):
        self.assertRejected(self.case("allan_beyond_range.txt"), "sample 4 is -0.441 A, beyond 1 uA")
        self.assertMainFails(self.case("allan_beyond_range.txt"), "sample 4 is -0.441 A")

    def test_missing_end_line_fails(self):
        self.assertRejected(self.case("allan_no_end.txt"), "no end line")
        self.assertMainFails(self.case("allan_no_end.txt"), "no end line")
        self.assertRejected(self.text("# muna allan record\n# period_s 5.5e-05\n# unit A\n# count 0\n"),
                            "no end line")

    def test_end_line_count_mismatch_fails(self):
        self.assertRejected(self.text("# muna allan record\n# period_s 5.5e-05\n# unit A\n# count 2\n"
                                      "1e-12\n2e-12\n# end 3\n"), "end line gives 3 samples but the record holds 2")

    def test_constant_record_fails(self):
        self.assertCommandFails(self.case("allan_constant.txt"), "every sample is 9.86e-10 A")
        with self.assertRaisesRegex(allan.RecordError, "holds no noise"):
            allan.analyse(np.full(8 * allan.MIN_COUNT, 1e-9), PERIOD)
        # alternate samples whose pairs cancel vary, but their averages do not
        with self.assertRaisesRegex(allan.RecordError, "do not vary"):
            allan.analyse(np.tile([1e-12, -1e-12], 4 * allan.MIN_COUNT), PERIOD)

    def test_missing_file_fails(self):
        self.assertRejected(Path(self.folder.name) / "absent.txt", "cannot open")
        self.assertMainFails(Path(self.folder.name) / "absent.txt", "cannot open")

    def test_garbled_header_fails(self):
        self.assertRejected(self.case("allan_garbled_header.txt"), "period_s is not a number")

    def test_garbled_value_fails(self):
        self.assertRejected(self.case("allan_garbled_value.txt"), "unreadable sample")

    def test_missing_header_fails(self):
        self.assertRejected(self.text("-1.2e-12\n3.0e-13\n"), "first line")
        self.assertRejected(self.text("# muna allan record\n# period_s 5.5e-05\n# count 2\n1e-12\n2e-12\n# end 2\n"),
                            "unit")

    def test_other_unit_fails(self):
        self.assertRejected(self.text("# muna allan record\n# period_s 5.5e-05\n# unit fA\n# count 1\n1.2\n# end 1\n"),
                            "unit must be A")

    def test_period_not_positive_fails(self):
        for period in ("0", "-5.5e-05", "inf"):
            with self.subTest(period=period):
                self.assertRejected(self.text(f"# muna allan record\n# period_s {period}\n# unit A\n"
                                              "# count 1\n1e-12\n# end 1\n"), "must be positive")

    def test_extra_samples_fail(self):
        self.assertRejected(self.text("# muna allan record\n# period_s 5.5e-05\n# unit A\n# count 1\n1e-12\n2e-12\n# end 2\n"),
                            "count 1 but the record holds 2 samples")

    def test_non_finite_value_fails(self):
        for value in ("nan", "inf", "-inf"):
            with self.subTest(value=value):
                self.assertRejected(self.text("# muna allan record\n# period_s 5.5e-05\n# unit A\n"
                                              f"# count 3\n1e-12\n{value}\n2e-12\n# end 3\n"), "sample 2 is")

    def test_two_values_on_a_line_fail(self):
        self.assertRejected(self.text("# muna allan record\n# period_s 5.5e-05\n# unit A\n# count 2\n"
                                      "1e-12 2e-12\n3e-12 4e-12\n# end 2\n"), "more than one value")

    def test_short_record_fails(self):
        path = Path(self.folder.name) / "short.txt"
        write_record(path, white(1, allan.MIN_COUNT - 1))
        period, samples = allan.read_record(path)
        with self.assertRaisesRegex(allan.RecordError, "too few"):
            allan.analyse(samples, period)
        self.assertMainFails(path, "too few")

    def test_shortest_record_gives_ten_averaging_times(self):
        result = allan.analyse(white(1, allan.MIN_COUNT), PERIOD)
        self.assertEqual(len(result.taus), 10)


class DeviationTest(unittest.TestCase):
    def test_white_noise_slope(self):
        self.assertAlmostEqual(slope(allan.analyse(white(2), PERIOD)), -0.5, delta=0.05)

    def test_differenced_white_noise_slope(self):
        # white phase noise, where the degrees of freedom at the last point come from NIST SP 1065
        samples = np.diff(np.random.default_rng(12).normal(0, SIGMA, COUNT + 1))
        result = allan.analyse(samples, PERIOD)
        self.assertAlmostEqual(slope(result), -1, delta=0.05)
        self.assertAlmostEqual(result.deviations[0] / SIGMA, np.sqrt(3), delta=0.05)
        self.assertFalse(result.turned_up)

    def test_white_noise_does_not_turn_up(self):
        self.assertFalse(allan.analyse(white(3), PERIOD).turned_up)

    def test_flicker_floor_does_not_turn_up(self):
        result = allan.analyse(white(11) + 0.2 * SIGMA * flicker(10), PERIOD)
        floor = result.deviations[-5:]
        self.assertLess(floor.max() / floor.min(), 1.5)
        self.assertGreater(result.deviations[result.min_index + 1:].max(), result.deviations[result.min_index])
        self.assertFalse(result.turned_up)

    def test_floor_averaging_time(self):
        # Unit 1/f noise is flat at some level between 16 and 4096 periods, so scaled to
        # SIGMA / 16 over that level it meets white noise of SIGMA at 256 periods.
        level = np.median(allan.analyse(flicker(20), PERIOD).deviations[4:13])
        knee = 256
        for seed in (21, 22, 23):
            with self.subTest(seed=seed):
                samples = white(seed) + SIGMA / np.sqrt(knee) / level * flicker(seed + 10)
                result = allan.analyse(samples, PERIOD)
                self.assertAlmostEqual(np.log2(result.floor_tau_s / PERIOD / knee), 0, delta=0.5)
                self.assertGreater(result.longest_tau_s, 16 * result.floor_tau_s)
                self.assertFalse(result.turned_up)

    def test_white_noise_shows_no_floor(self):
        for seed in range(30, 40):
            with self.subTest(seed=seed):
                result = allan.analyse(white(seed), PERIOD)
                self.assertGreater(result.floor_tau_s, result.longest_tau_s / 2)

    def test_minimum_only_where_admitted(self):
        result = allan.analyse(white(5), PERIOD)
        factors = np.rint(result.taus / PERIOD)
        self.assertTrue(np.array_equal(result.admitted, (result.edfs >= 10) | (factors <= COUNT / 8)))
        self.assertEqual(factors[-1], COUNT / 4)
        self.assertFalse(result.admitted[-1])
        self.assertTrue(result.admitted[result.min_index])
        self.assertEqual(result.longest_tau_s, result.taus[np.flatnonzero(result.admitted)[-1]])
        self.assertLessEqual(result.min_low_fa, result.min_fa)
        self.assertLessEqual(result.min_fa, result.min_high_fa)

    def test_white_minimum_at_the_edge(self):
        for seed in (40, 41, 42):
            with self.subTest(seed=seed):
                result = allan.analyse(white(seed), PERIOD)
                self.assertTrue(result.min_at_edge)
                self.assertEqual(result.min_tau_s, result.longest_tau_s)
                self.assertIn("last admitted point", allan.minimum_note(result))
                self.assertIn("upper bound on the floor", allan.minimum_note(result))

    def test_drift_minimum_inside(self):
        # the random walk turns the curve up near 128 periods, far inside the admitted 16384
        walk = np.cumsum(np.random.default_rng(6).normal(0, 0.01 * SIGMA, COUNT))
        result = allan.analyse(white(7) + walk, PERIOD)
        self.assertFalse(result.min_at_edge)
        self.assertTrue(result.turned_up)
        self.assertLess(result.min_tau_s, result.longest_tau_s / 8)
        self.assertIn("inside the admitted range", allan.minimum_note(result))

    def test_noise_type_held_where_averages_are_few(self):
        result = allan.analyse(white(13), PERIOD)
        averages = COUNT // np.rint(result.taus / PERIOD)
        enough = np.flatnonzero(averages >= allan.ID_MIN_AVERAGES)
        self.assertTrue(np.all(result.alphas[enough] == 0))
        self.assertTrue(np.all(result.alphas[enough[-1] + 1:] == result.alphas[enough[-1]]))

    def test_coverage_at_the_longest_admitted_tau(self):
        # 200 white records of 16384 samples, whose longest admitted averaging time is 2048
        # periods with 8 averages. At 95 % coverage the count falls outside 182 to 198 with a
        # chance of 0.6 %, and the noise type from 30 averages gave 165.
        inside = 0
        for seed in range(200):
            result = allan.analyse(np.random.default_rng(seed).normal(0, SIGMA, 16384), PERIOD)
            last = np.flatnonzero(result.admitted)[-1]
            self.assertEqual(round(result.taus[last] / PERIOD), 2048)
            true = SIGMA / np.sqrt(2048)
            inside += bool(result.lows[last] <= true <= result.highs[last])
        self.assertGreaterEqual(inside, 182)
        self.assertLessEqual(inside, 198)

    def test_random_walk_turns_up(self):
        # white noise and a random walk of 0.01 sigma a step meet near sqrt(3)/0.01 = 173 periods
        walk = np.cumsum(np.random.default_rng(6).normal(0, 0.01 * SIGMA, COUNT))
        result = allan.analyse(white(7) + walk, PERIOD)
        self.assertTrue(result.turned_up)
        self.assertIn(round(result.min_tau_s / PERIOD), (64, 128, 256, 512))

    def test_linear_drift_turns_up(self):
        result = allan.analyse(white(8) + np.linspace(0, SIGMA, COUNT), PERIOD)
        self.assertTrue(result.turned_up)
        self.assertAlmostEqual(end_slope(result, 3), 1, delta=0.15)

    def test_command_line_figures(self):
        walk = np.cumsum(np.random.default_rng(6).normal(0, 0.01 * SIGMA, COUNT))
        with tempfile.TemporaryDirectory() as folder:
            record = Path(folder) / "record.txt"
            table = Path(folder) / "allan.csv"
            write_record(record, white(7) + walk)
            done = subprocess.run([sys.executable, str(ROOT / "tools" / "allan.py"), str(record), "--csv", str(table)],
                                  capture_output=True, text=True)
            rows = np.loadtxt(table, delimiter=",", skiprows=1)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        figures = dict(line.split(" = ") for line in lines[:-1])
        self.assertEqual(sorted(figures), ["floor_tau_s", "longest_tau_s", "min_at_edge", "min_fa", "min_high_fa",
                                           "min_low_fa", "min_tau_s", "turned_up"])
        self.assertEqual(figures["min_at_edge"], "0")
        self.assertIn("inside the admitted range", lines[-1])
        best = np.argmin(np.where(rows[:, 6] == 1, rows[:, 1], np.inf))
        self.assertAlmostEqual(float(figures["min_low_fa"]) / rows[best, 2], 1, delta=1e-5)
        self.assertAlmostEqual(float(figures["min_high_fa"]) / rows[best, 3], 1, delta=1e-5)
        self.assertAlmostEqual(float(figures["min_fa"]) / rows[best, 1], 1, delta=1e-5)
        self.assertAlmostEqual(float(figures["min_tau_s"]) / rows[best, 0], 1, delta=1e-5)
        self.assertEqual(figures["turned_up"], "1")
        self.assertTrue(np.all(rows[:, 2] < rows[:, 1]) and np.all(rows[:, 1] < rows[:, 3]))


class ScaleTest(unittest.TestCase):
    """White noise of known sigma and period, and the same with a factor of 2 in either"""

    def analyse_file(self, samples, period):
        with tempfile.TemporaryDirectory() as folder:
            record = Path(folder) / "record.txt"
            table = Path(folder) / "allan.csv"
            write_record(record, samples, period)
            with contextlib.redirect_stdout(io.StringIO()):
                code = allan.main([str(record), "--csv", str(table)])
            rows = np.loadtxt(table, delimiter=",", skiprows=1)
        self.assertEqual(code, 0)
        return rows[:, 0], rows[:, 1]

    def test_known_levels_and_taus(self):
        taus, deviations_fa = self.analyse_file(white(9), PERIOD)
        self.assertTrue(matches_white(taus, deviations_fa, 1e15 * SIGMA, PERIOD))
        self.assertAlmostEqual(taus[0], PERIOD, delta=1e-12)

    def test_doubled_period_is_rejected(self):
        taus, deviations_fa = self.analyse_file(white(9), 2 * PERIOD)
        self.assertFalse(matches_white(taus, deviations_fa, 1e15 * SIGMA, PERIOD))

    def test_doubled_scale_is_rejected(self):
        taus, deviations_fa = self.analyse_file(2 * white(9), PERIOD)
        self.assertFalse(matches_white(taus, deviations_fa, 1e15 * SIGMA, PERIOD))

    def test_scale_read_as_double_is_rejected(self):
        taus, deviations_fa = self.analyse_file(white(9), PERIOD)
        self.assertFalse(matches_white(taus, 2 * deviations_fa, 1e15 * SIGMA, PERIOD))
        self.assertFalse(matches_white(2 * taus, deviations_fa, 1e15 * SIGMA, PERIOD))


if __name__ == "__main__":
    unittest.main()
