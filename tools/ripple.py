"""Supply rejection of the channel at typical, referred to the input (make ripple)"""
import os
import re
import subprocess
import sys
from pathlib import Path

from crossings import figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/muna.toml"
AMPLITUDE_MV = 20
FREQUENCIES_HZ = (1e3, 1e4, 1e5)


def worst_change(frequency):
    """The ripple bench's worst change of five samples in pA; the runs share a folder, so one at a time"""
    command = ["signoff", "sim", CONFIG, "ripple", "--corner", "tt", "--samples", "0"]
    environment = dict(os.environ, MUNA_RIPPLE_HZ=f"{frequency:g}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    # the bench's own lines stay in its run folder's log, which names the frequency it ran at
    log = ROOT / "build" / "signoff" / "muna.sim.ripple" / "spec" / "ripple" / "tt" / "command.log"
    heard = re.search(rf"^{AMPLITUDE_MV} mV at (\S+) Hz on vdd", log.read_text() if log.exists() else "", re.M)
    label = re.search(r"^ripple (tt[^:]*): ", done.stdout, re.M)
    if not heard or not label:
        sys.exit(f"ripple: no figures at {frequency:g} Hz:\n{done.stdout}{done.stderr}")
    if float(heard.group(1)) != frequency:
        sys.exit(f"ripple: the bench ran at {heard.group(1)} Hz, not {frequency:g} Hz")
    values = figures(done.stdout, "ripple", label.group(1))
    try:
        return float(values["worst_pa"]), float(values["quiet_pa"])
    except (KeyError, ValueError):
        sys.exit(f"ripple: figures missing or garbled at {frequency:g} Hz: {values}")


def main():
    print(f"Supply rejection at tt, {AMPLITUDE_MV} mV peak on vdd, 1 nA flowing, five samples, "
          f"from {CONFIG} bench ripple")
    print("| ripple | worst change of a sample | referred to the input | first sample without ripple |")
    print("|---|---|---|---|")
    for frequency in FREQUENCIES_HZ:
        worst, quiet = worst_change(frequency)
        print(f"| {frequency / 1e3:g} kHz | {worst:.3f} pA | {worst / AMPLITUDE_MV:.4f} pA per mV | {quiet:.2f} pA |")


if __name__ == "__main__":
    main()
