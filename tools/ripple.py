"""Supply rejection of the channel at typical, referred to the input (make ripple)"""
import re
import subprocess
import sys
from pathlib import Path

from crossings import figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/muna.toml"
AMPLITUDE_MV = 20
FREQUENCIES_HZ = (1e3, 1e4, 1e5)


def samples(setting):
    """The second and third samples in pA with one --at setting; the runs share a folder, so one at a time"""
    command = ["signoff", "sim", CONFIG, "ripple", "--corner", "tt", "--samples", "0", "--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    label = re.search(r"^ripple (tt[^:]*): ", done.stdout, re.M)
    if not label:
        sys.exit(f"ripple: no figures with {setting}:\n{done.stdout}{done.stderr}")
    values = figures(done.stdout, "ripple", label.group(1))
    try:
        return [float(values[name]) for name in ("sample2_pa", "sample3_pa")]
    except (KeyError, ValueError):
        sys.exit(f"ripple: sample figures missing or garbled with {setting}: {values}")


def worst_change(moved, quiet):
    """The larger change of the samples against the run without ripple, in pA"""
    if len(moved) != len(quiet) or not moved:
        sys.exit("ripple: the runs read different numbers of samples")
    return max(abs(value - base) for value, base in zip(moved, quiet))


def main():
    quiet = samples("ripple_mv=0")
    print(f"Supply rejection at tt, {AMPLITUDE_MV} mV peak on vdd, 1 nA flowing, from {CONFIG} bench ripple")
    print(f"samples without ripple: {quiet[0]:.3f} and {quiet[1]:.3f} pA")
    print("| ripple | worst change of a sample | referred to the input |")
    print("|---|---|---|")
    for frequency in FREQUENCIES_HZ:
        moved = samples(f"ripple_hz={frequency:g}")
        worst = worst_change(moved, quiet)
        print(f"| {frequency / 1e3:g} kHz | {worst:.3f} pA | {worst / AMPLITUDE_MV:.4f} pA per mV |")


if __name__ == "__main__":
    main()
