"""Known answers through the measurement code of the benches, with ideal sources for the circuit"""
import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
EDGE = 10e-9
LOGIC = 1.2
ZERO_LEVEL = 2.0
VCM = 1.65
SCALE = 50e-6 / 1e-12
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    found = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1)


def bench(name):
    """Title line, option lines and .control section of a bench deck, as they stand"""
    text = (ROOT / "benches" / name).read_text()
    control = re.search(r"^\.control\n.*?^\.endc\n", text, re.M | re.S)
    if not control or "set num_threads=1" not in control.group(0):
        raise ValueError(f"{name}: no .control section with one thread")
    return text.split("\n", 1)[0], re.findall(r"^\.options .*$", text, re.M), control.group(0)


def vector(name, label):
    found = re.search(rf"^compose {label} values (.*)$", bench(name)[2], re.M)
    return [spice_number(value) for value in found.group(1).split()]


def stop_time(name):
    return spice_number(re.search(r"^tran \S+ (\S+)", bench(name)[2], re.M).group(1))


def pwl(points):
    return "PWL(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def pulses(times, high, width=1e-6):
    points = [(0, 0)]
    for time in sorted(times):
        points += [(time, 0), (time + EDGE, high), (time + width, high), (time + width + EDGE, 0)]
    return pwl(points)


def channel(stop, samples, flags=None, missing=()):
    """Ideal zero, valid, ovf and out, with out at ZERO_LEVEL less the sample at each valid strobe

    Conversion k (from 1) takes its zero strobe a quarter of a period in and its valid strobe
    three quarters in, with out flat for an eighth of a period on either side of each strobe.
    missing holds ("zero", k) or ("valid", k) for strobes left out.
    """
    period = stop / len(samples)
    flags = flags or [0] * len(samples)
    out = [(0, ZERO_LEVEL)]
    ovf = [(0, 0)]
    zero = []
    valid = []
    for k, (sample, flag) in enumerate(zip(samples, flags), 1):
        start = (k - 1) * period
        out += [(start + period / 8, ZERO_LEVEL), (start + 3 * period / 8, ZERO_LEVEL),
                (start + 5 * period / 8, ZERO_LEVEL - sample), (start + 7 * period / 8, ZERO_LEVEL - sample)]
        ovf += [(start + 5 * period / 8, flag * LOGIC), (start + 7 * period / 8, flag * LOGIC)]
        if ("zero", k) not in missing:
            zero.append(start + period / 4)
        if ("valid", k) not in missing:
            valid.append(start + 3 * period / 4)
    return "\n".join([f"VOUT out 0 {pwl(out)}", f"VVCM vcm 0 {VCM}", f"VOVF ovf 0 {pwl(ovf)}",
                      f"VZERO zero 0 {pulses(zero, LOGIC)}", f"VVALID valid 0 {pulses(valid, LOGIC)}"])


class DeckTest(unittest.TestCase):
    deck = None

    def run_deck(self, circuit):
        title, options, control = bench(self.deck)
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.sp").write_text("\n".join([title, circuit, *options, control, ".end", ""]))
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        return done.returncode, done.stdout + done.stderr

    def figures(self, circuit, *names):
        code, output = self.run_deck(circuit)
        self.assertEqual(code, 0, output)
        values = []
        for name in names:
            found = re.findall(rf"^{name} = (\S+)$", output, re.M)
            self.assertTrue(found, f"no {name} in\n{output}")
            values.append(float(found[-1]))
        return values

    def assertFails(self, circuit, message, figure):
        code, output = self.run_deck(circuit)
        self.assertNotEqual(code, 0, output)
        self.assertIn(message, output)
        self.assertNotRegex(output, rf"(?m)^{figure} = ")


class PatternTest(DeckTest):
    deck = "pattern.sp"

    def setUp(self):
        self.levels = vector(self.deck, "current")
        self.stop = stop_time(self.deck)
        self.samples = [level * SCALE for level in self.levels]
        self.flags = [int(level > 10.5e-9) for level in self.levels]
        self.first = next(k for k, level in enumerate(self.levels) if level >= 1e-9)
        self.last = len(self.levels) - 1
        self.assertEqual(self.levels[self.last], 5e-9)

    def measure(self):
        return self.figures(channel(self.stop, self.samples, self.flags), "gain_error_pct", "low_error_pa")

    def test_ideal_channel(self):
        gain_error, low_error = self.measure()
        self.assertAlmostEqual(gain_error, 0, delta=1e-6)
        self.assertAlmostEqual(low_error, 0, delta=1e-6)

    def test_worst_gain_error_first(self):
        self.samples[self.first] *= 1 - 0.015
        self.samples[self.last] *= 1 + 0.007
        self.assertAlmostEqual(self.measure()[0], 1.5, delta=1e-6)

    def test_worst_gain_error_last(self):
        self.samples[self.first] *= 1 + 0.007
        self.samples[self.last] *= 1 - 0.015
        self.assertAlmostEqual(self.measure()[0], 1.5, delta=1e-6)

    def test_flagged_in_range_sample_counts_in_full(self):
        self.flags[self.last] = 1
        self.assertAlmostEqual(self.measure()[0], 100, delta=1e-6)

    def test_flagged_overrange_sample_is_not_counted(self):
        overrange = self.levels.index(30e-9)
        self.samples[overrange] = 0.6
        self.assertAlmostEqual(self.measure()[0], 0, delta=1e-6)

    def test_unflagged_overrange_sample_counts_its_error(self):
        overrange = self.levels.index(30e-9)
        self.samples[overrange] = 0.6
        self.flags[overrange] = 0
        self.assertAlmostEqual(self.measure()[0], 60, delta=1e-6)

    def test_worst_low_current_error_first(self):
        self.samples[0] += 3e-12 * SCALE
        self.samples[1] -= 1e-12 * SCALE
        self.assertAlmostEqual(self.measure()[1], 3, delta=1e-6)

    def test_worst_low_current_error_last(self):
        self.samples[0] += 1e-12 * SCALE
        self.samples[1] -= 3e-12 * SCALE
        self.assertAlmostEqual(self.measure()[1], 3, delta=1e-6)

    def test_flagged_low_current_sample_counts_full_scale(self):
        self.flags[0] = 1
        gain_error, low_error = self.measure()
        self.assertAlmostEqual(gain_error, 0, delta=1e-6)
        self.assertAlmostEqual(low_error, 10000, delta=1e-6)

    def test_missing_strobe_fails(self):
        for strobe in (("zero", 1), ("valid", 16)):
            with self.subTest(strobe=strobe):
                self.assertFails(channel(self.stop, self.samples, self.flags, {strobe}), "strobe missing",
                                 "gain_error_pct")

    def test_missing_flag_signal_fails(self):
        circuit = channel(self.stop, self.samples, self.flags)
        self.assertFails(re.sub(r"(?m)^VOVF .*\n", "", circuit), "strobe missing", "gain_error_pct")


class InlTest(DeckTest):
    deck = "inl.sp"

    def setUp(self):
        self.levels = vector(self.deck, "current")
        self.stop = stop_time(self.deck)
        self.samples = [0.01 + 1.07 * level * SCALE for level in self.levels]

    def measure(self):
        return self.figures(channel(self.stop, self.samples), "inl_pct")[0]

    def test_gain_and_offset_leave_no_nonlinearity(self):
        self.assertAlmostEqual(self.measure(), 0, delta=1e-6)

    def test_worst_deviation_first(self):
        self.samples[2] += 2e-3
        self.samples[4] -= 1e-3
        self.assertAlmostEqual(self.measure(), 100 * 2e-3 / 0.5, delta=1e-6)

    def test_worst_deviation_last(self):
        self.samples[2] += 1e-3
        self.samples[4] -= 2e-3
        self.assertAlmostEqual(self.measure(), 100 * 2e-3 / 0.5, delta=1e-6)

    def test_line_through_the_end_samples(self):
        # the last sample 2 mV high tilts the line, and the 8 nA sample then lies below it
        self.samples[-1] += 2e-3
        tilt = 2e-3 * (self.levels[5] - self.levels[0]) / (self.levels[-1] - self.levels[0])
        self.assertAlmostEqual(self.measure(), 100 * tilt / 0.5, delta=1e-6)

    def test_missing_strobe_fails(self):
        self.assertFails(channel(self.stop, self.samples, missing={("valid", 7)}), "strobe missing", "inl_pct")


class ZeroTest(DeckTest):
    deck = "zero.sp"

    def test_second_sample(self):
        # the first sample follows the wake-up and is left out
        circuit = channel(stop_time(self.deck), [0.05, 1e-3])
        self.assertAlmostEqual(self.figures(circuit, "input_pa")[0], 20, delta=1e-6)

    def test_negative_input(self):
        circuit = channel(stop_time(self.deck), [0, -1e-3])
        self.assertAlmostEqual(self.figures(circuit, "input_pa")[0], -20, delta=1e-6)

    def test_missing_strobe_fails(self):
        circuit = channel(stop_time(self.deck), [0, 1e-3], missing={("valid", 2)})
        self.assertFails(circuit, "strobe missing", "input_pa")


class ReferenceTest(DeckTest):
    """Three conversions; the solution steps in the third window, between its zero and valid strobes"""

    deck = "reference.sp"

    def circuit(self, samples, step_at, step=1e-3):
        stop = stop_time(self.deck)
        sol = pwl([(0, VCM), (step_at, VCM), (step_at + EDGE, VCM + step)])
        return channel(stop, samples) + f"\nVSOL sol 0 {sol}"

    def window(self, k):
        period = stop_time(self.deck) / 3
        return (k - 1) * period + period / 4, (k - 1) * period + 3 * period / 4

    def test_third_sample_and_its_step(self):
        zero, valid = self.window(3)
        circuit = self.circuit([0.05, 1e-3, 1.5e-3], (zero + valid) / 2)
        sample, lift = self.figures(circuit, "sample_pa", "lift_mv")
        self.assertAlmostEqual(sample, 30, delta=1e-6)
        self.assertAlmostEqual(lift, 1, delta=1e-6)

    def test_negative_sample_without_step(self):
        zero, valid = self.window(3)
        circuit = self.circuit([0.05, 1.5e-3, -1e-3], (zero + valid) / 2, step=0)
        sample, lift = self.figures(circuit, "sample_pa", "lift_mv")
        self.assertAlmostEqual(sample, -20, delta=1e-6)
        self.assertAlmostEqual(lift, 0, delta=1e-9)

    def test_step_outside_the_window_fails(self):
        zero, _ = self.window(2)
        self.assertFails(self.circuit([0.05, 1e-3, 1e-3], zero), "not inside the third window", "sample_pa")

    def test_missing_strobe_fails(self):
        zero, valid = self.window(3)
        circuit = channel(stop_time(self.deck), [0.05, 1e-3, 1e-3], missing={("zero", 3)})
        circuit += f"\nVSOL sol 0 {pwl([(0, VCM), ((zero + valid) / 2, VCM), ((zero + valid) / 2 + EDGE, VCM + 1e-3)])}"
        self.assertFails(circuit, "strobe missing", "sample_pa")


class RippleTest(DeckTest):
    """Five conversions, each sample read against vcm"""

    deck = "ripple.sp"

    def test_every_sample_in_order(self):
        samples = [0.05, 0.049, 0.051, 0.0505, 0.0495]
        names = [f"sample{k}_pa" for k in range(1, 6)]
        circuit = channel(stop_time(self.deck), samples)
        for value, sample in zip(self.figures(circuit, *names), samples):
            self.assertAlmostEqual(value, sample / SCALE * 1e12, delta=1e-6)

    def test_missing_strobe_fails(self):
        circuit = channel(stop_time(self.deck), [0.05] * 5, missing={("valid", 4)})
        self.assertFails(circuit, "strobe missing", "sample4_pa")


class SupplyHoldTest(DeckTest):
    """The power-down hold: the largest distance of in from vpark after en falls at 120 us"""

    deck = "supply.sp"

    def circuit(self, excursion, at):
        inside = pwl([(0, VCM), (at, VCM), (at + EDGE, VCM + excursion), (at + 1e-6, VCM + excursion),
                      (at + 1e-6 + EDGE, VCM)])
        return "\n".join(["VDD vdd 0 3.3", "RLOAD vdd 0 100k", f"VPARK vpark 0 {VCM}", f"VIN in 0 {inside}"])

    def test_largest_distance_after_en_falls(self):
        self.assertAlmostEqual(self.figures(self.circuit(-5e-3, 150e-6), "hold_mv")[0], 5, delta=1e-3)

    def test_distance_before_power_down_is_left_out(self):
        self.assertAlmostEqual(self.figures(self.circuit(5e-3, 100e-6), "hold_mv")[0], 0, delta=1e-3)


class WakeTest(DeckTest):
    """Two wake-ups, en rising at 5 us and 210 us, with three conversions after the first, and a
    third wake-up at 295 us on the slow clock"""

    deck = "wake.sp"
    EN = [(0, 0), (5e-6, 0), (5e-6 + EDGE, LOGIC), (196e-6, LOGIC), (196e-6 + EDGE, 0),
          (210e-6, 0), (210e-6 + EDGE, LOGIC), (286e-6, LOGIC), (286e-6 + EDGE, 0),
          (295e-6, 0), (295e-6 + EDGE, LOGIC)]
    ZERO = [30e-6, 90e-6, 150e-6]
    VALID = [130e-6, 190e-6]

    def circuit(self, starts_us, dones_us, samples=(0.05, 0.05, 0.05), second_valid=True, zero_strobes=3,
                slow_start_us=17.0):
        self.assertLessEqual(210 + max(dones_us[1], starts_us[1]) + 2, 286)
        self.assertLessEqual(295 + slow_start_us + 0.5, stop_time(self.deck) * 1e6)
        phi1 = [10e-6, 5e-6 + starts_us[0] * 1e-6, 215e-6, 210e-6 + starts_us[1] * 1e-6,
                298e-6, 295e-6 + slow_start_us * 1e-6]
        valid = [5e-6 + dones_us[0] * 1e-6, *self.VALID]
        if second_valid:
            valid.append(210e-6 + dones_us[1] * 1e-6)
        out = [(0, ZERO_LEVEL)]
        for zero, signal, sample in zip(self.ZERO, valid, samples):
            out += [(zero - 5e-6, ZERO_LEVEL), (zero + 5e-6, ZERO_LEVEL),
                    (signal - 5e-6, ZERO_LEVEL - sample), (signal + 5e-6, ZERO_LEVEL - sample)]
        return "\n".join([f"VEN en 0 {pwl(self.EN)}", f"VOUT out 0 {pwl(out)}", f"VVCM vcm 0 {VCM}",
                          f"VZERO zero 0 {pulses(self.ZERO[:zero_strobes], LOGIC)}", f"VVALID valid 0 {pulses(valid, LOGIC)}",
                          ".subckt phases tie", f"VPHI1 phi1_h tie {pulses(phi1, 3.3, 0.4e-6)}", ".ends phases",
                          "XDUT 0 phases"])

    def measure(self, *arguments, **options):
        return self.figures(self.circuit(*arguments, **options), "start_us", "done_us", "first_error_pct",
                            "start_slow_us")

    def test_worst_start_first_and_worst_done_last(self):
        start, done, _, _ = self.measure((20, 12), (50, 60))
        self.assertAlmostEqual(start, 20, delta=0.01)
        self.assertAlmostEqual(done, 60, delta=0.01)

    def test_worst_start_last_and_worst_done_first(self):
        start, done, _, _ = self.measure((12, 20), (60, 50))
        self.assertAlmostEqual(start, 20, delta=0.01)
        self.assertAlmostEqual(done, 60, delta=0.01)

    def test_first_sample_against_the_third(self):
        self.assertAlmostEqual(self.measure((12, 12), (60, 60), (0.0505, 0.03, 0.05))[2], 1, delta=1e-6)
        self.assertAlmostEqual(self.measure((12, 12), (60, 60), (0.0495, 0.07, 0.05))[2], 1, delta=1e-6)

    def test_start_on_the_slow_clock(self):
        self.assertAlmostEqual(self.measure((12, 12), (60, 60), slow_start_us=16.0)[3], 16.0, delta=0.01)
        self.assertAlmostEqual(self.measure((12, 20), (60, 60), slow_start_us=17.0)[3], 17.0, delta=0.01)

    def test_missing_valid_after_the_second_wake_up_fails(self):
        self.assertFails(self.circuit((12, 12), (60, 60), second_valid=False), "edge missing", "start_us")

    def test_missing_third_zero_strobe_fails(self):
        self.assertFails(self.circuit((12, 12), (60, 60), zero_strobes=2), "strobe missing", "first_error_pct")


class LoopTest(DeckTest):
    """A two-pole loop whose DC gain is set by the switch levels, broken at into and int"""

    deck = "loop.sp"
    POLES = (10.0, 1e6)

    def setUp(self):
        switches = [vector(self.deck, name) for name in ("s1", "s1d", "s2", "s4")]
        self.codes = [8 * s1 + 4 * s1d + 2 * s2 + s4 for s1, s1d, s2, s4 in zip(*switches)]
        self.assertEqual(len(set(self.codes)), len(self.codes))

    def circuit(self, gains):
        terms = " + ".join(f"{gain:.6g}*u(0.5 - abs(v(code) - {code}))" for code, gain in zip(self.codes, gains))
        capacitors = [1 / (2 * math.pi * 1e3 * pole) for pole in self.POLES]
        return "\n".join([
            "VDDL vdd_logic 0 1.2", "VPHI1 phi1 0 0", "VPHI1D phi1d 0 0", "VRST rst 0 0", "VPHI2 phi2 0 0",
            "BCODE code 0 V = (8*v(phi1) + 4*v(phi1d) + 2*v(rst) + v(phi2))/v(vdd_logic)",
            "EIN a 0 int 0 1", "R1 a b 1k", f"C1 b 0 {capacitors[0]:.6g}",
            "E2 c 0 b 0 1", "R2 c d 1k", f"C2 d 0 {capacitors[1]:.6g}",
            f"BGAIN e 0 V = -({terms})*v(d)", "RO e into 1", "RL int 0 1meg",
            "VINJ into int DC 0 AC 0", "IINJ 0 int DC 0 AC 0"])

    def expected(self, gain):
        """Phase margin in degrees and gain at 1 Hz in dB of gain/((1 + jf/f1)(1 + jf/f2))"""
        gain *= 1e6 / (1e6 + 1)

        def magnitude(frequency):
            return gain / math.prod(math.hypot(1, frequency / pole) for pole in self.POLES)

        low, high = 1.0, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
        margin = 180 - sum(math.degrees(math.atan(low / pole)) for pole in self.POLES)
        return margin, 20 * math.log10(magnitude(1.0))

    def measure(self, gains):
        return self.figures(self.circuit(gains), "phase_margin_deg", "ota_gain_db")

    def test_known_margin_and_gain(self):
        margin, gain = self.measure([1e5] * len(self.codes))
        self.assertAlmostEqual(margin, self.expected(1e5)[0], delta=0.1)
        self.assertAlmostEqual(gain, self.expected(1e5)[1], delta=0.01)

    def test_worst_margin_first(self):
        margin, _ = self.measure([3e5] + [1e5] * (len(self.codes) - 1))
        self.assertAlmostEqual(margin, self.expected(3e5)[0], delta=0.1)

    def test_worst_margin_last(self):
        margin, _ = self.measure([1e5] * (len(self.codes) - 1) + [3e5])
        self.assertAlmostEqual(margin, self.expected(3e5)[0], delta=0.1)

    def test_ota_gain_is_read_in_the_first_configuration(self):
        for first in (3e4, 3e5):
            with self.subTest(first=first):
                _, gain = self.measure([first] + [1e5] * (len(self.codes) - 1))
                self.assertAlmostEqual(gain, self.expected(first)[1], delta=0.01)

    def test_low_loop_gain_fails(self):
        gains = [1e5] * len(self.codes)
        gains[3] = 100
        self.assertFails(self.circuit(gains), "below 60 dB", "phase_margin_deg")

    def test_missing_crossover_fails(self):
        gains = [1e5] * len(self.codes)
        gains[4] = 1e12
        self.assertFails(self.circuit(gains), "no crossover", "phase_margin_deg")


if __name__ == "__main__":
    unittest.main()
