"""Datasheet plots from a sign-off run's folders; writes doc/*.png (generated, committed with this script)"""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
SCALE = 50e-6 / 1e-12   # V per A through the nominal Cf and window

# The noise deck holds int to sum by 100 MOhm for its operating point, which sets the gain from
# the electrode current below its corner with Cf, so the referred density there is the deck's.
DECK_CORNER_HZ = 1 / (2 * math.pi * 100e6 * 1e-12)


def read_log(path, pattern, what):
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run the sign-off first")
    rows = [match.groups() for match in re.finditer(pattern, path.read_text(), re.M)]
    if not rows:
        sys.exit(f"plots: no {what} lines in {path}")
    return [tuple(float(value) for value in row) for row in rows]


def read_csv(path):
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run the sign-off first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plots: {path} is empty")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def transfer(runs, label, out, corners):
    pattern = r"^conversion \d+: (\S+) A, sample (\S+) V, deviation (\S+) %"
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner in corners:
        rows = read_log(runs / "inl" / corner / "run.log", pattern, "inl conversion")
        currents = [row[0] * 1e9 for row in rows]
        top.plot(currents, [row[1] for row in rows], "o-", ms=3, label=corner)
        bottom.plot(currents, [row[2] for row in rows], "o", ms=4, label=corner)
    top.plot([0.1, 10], [0.1e-9 * SCALE, 10e-9 * SCALE], "k:", lw=0.8, label="I x 50 us / 1 pF")
    top.set_ylabel("sample (V)")
    top.legend(fontsize=8)
    top.set_title(f"Transfer and endpoint nonlinearity ({label})", fontsize=9)
    bottom.set_ylabel("deviation (% of 0.5 V)")
    bottom.set_xlabel("electrode current (nA)")
    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=90)


def pattern_points(rows):
    """Unflagged samples as a curve broken at every flagged one, and the flagged ones apart, in nA"""
    curve = []
    flagged = []
    for row in rows:
        reading = (row[2] - row[3]) / SCALE * 1e9
        if row[4] > 0.5:
            curve.append((row[0], math.nan))
            flagged.append((row[0], reading))
        else:
            curve.append((row[0], reading))
    return curve, flagged


def pattern_plot(runs, label, out, corners):
    pattern = r"^conversion (\d+): (\S+) A, sample (\S+) - (\S+) V, flag (\S+), error (\S+) %"
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    marked = False
    for corner in corners:
        rows = read_log(runs / "pattern" / corner / "run.log", pattern, "pattern conversion")
        curve, flagged = pattern_points(rows)
        line, = axis.plot(*zip(*curve), "o-", ms=3, lw=0.8, label=f"sample, {corner}")
        if flagged:
            axis.plot(*zip(*flagged), "x", color=line.get_color(), ms=7, mew=1.5, ls="none",
                      label=None if marked else "flagged by ovf, not joined")
            marked = True
    applied = read_log(runs / "pattern" / "tt" / "run.log", pattern, "pattern conversion")
    axis.step([row[0] for row in applied], [row[1] * 1e9 for row in applied], "k:", where="mid", lw=0.8,
              label="applied current")
    axis.set_yscale("log")
    axis.set_xlabel("conversion")
    axis.set_ylabel("current, sample / (50 us / 1 pF) (nA)")
    axis.set_title(f"Pattern with power-down, x flagged by ovf ({label})", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "pattern.png", dpi=90)


def allan_plot(runs, label, out):
    data = read_csv(runs / "allan" / "tt" / "allan.csv")
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    low = [value - bottom for value, bottom in zip(data["adev_fa"], data["low_fa"])]
    high = [top - value for value, top in zip(data["adev_fa"], data["high_fa"])]
    axis.errorbar(data["tau_s"], data["adev_fa"], yerr=[low, high], fmt="o-", ms=3, lw=0.8, capsize=2,
                  label="model record")
    log = runs / "allan" / "tt" / "command.log"
    (white,), = read_log(log, r"^noise_white_pa = (\S+)", "white noise")
    (floor,), = read_log(log, r"^floor_fa = (\S+)", "flicker floor")
    taus = data["tau_s"]
    axis.plot(taus, [white * 1e3 * (taus[0] / tau) ** 0.5 for tau in taus], "k:", lw=0.8,
              label=f"white, {white:.2f} pA a sample")
    axis.axhline(floor, color="k", lw=0.8, ls="-.", label=f"flicker floor, {floor:.1f} fA")
    axis.axhline(100, color="r", lw=0.8, ls="--", label="stretch limit, 100 fA")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("averaging time (s)")
    axis.set_ylabel("Allan deviation of the input current (fA)")
    axis.set_title(f"Model record at tt, 95 % bounds ({label})", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "allan.png", dpi=90)


def noise_plot(runs, label, out):
    # the allan bench runs the noise estimate at tt in every sign-off, and leaves its spectrum
    data = read_csv(runs / "allan" / "tt" / "noise_spectrum.csv")
    if "in_a_per_rthz" not in data:
        sys.exit("plots: noise_spectrum.csv has no in_a_per_rthz column; it was written before the "
                 "estimate referred the spectrum to in")
    (flicker_k,), = read_log(runs / "allan" / "tt" / "command.log", r"^noise_flicker_k = (\S+)", "flicker K")
    frequency = data["frequency_hz"]
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    axis.loglog(frequency, [value * 1e15 for value in data["in_a_per_rthz"]], lw=0.9,
                label="channel, referred to in")
    axis.loglog(frequency, [math.sqrt(flicker_k / value) * 1e15 for value in frequency], "k:", lw=0.8,
                label=f"sqrt(K / f) across the electrode, K = {flicker_k:.2e} A^2")
    axis.axvspan(frequency[0], DECK_CORNER_HZ, color="0.9", lw=0,
                 label=f"below {DECK_CORNER_HZ / 1e3:.1f} kHz, set by the deck's 100 MOhm across Cf")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("current noise density at in (fA/sqrt(Hz))")
    axis.set_title(f"Integrate configuration at tt, .noise estimate ({label})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, which="major", lw=0.3)
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "muna" / "spec"))
    parser.add_argument("--label", required=True, help="the run that made the figures")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the pictures")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the transfer and pattern plots")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    out = Path(arguments.out)
    corners = arguments.corners.split(",")
    transfer(runs, arguments.label, out, corners)
    pattern_plot(runs, arguments.label, out, corners)
    allan_plot(runs, arguments.label, out)
    noise_plot(runs, arguments.label, out)
    print("plots: " + " ".join(str(out / name) for name in ("transfer.png", "pattern.png", "allan.png", "noise.png")))


if __name__ == "__main__":
    main()
