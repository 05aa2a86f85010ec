"""MUNA demo: the channel on a short pattern at tt, plotted to build/demo.png"""
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RUN = ROOT / "build" / "demo"
CONTROLLER = ROOT / "build" / "muna_ctrl"
MODELS = PDK / "libs.tech" / "ngspice" / "models"

HEADER = f""".lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.temp 27
.param vdd=3.3
.param vdd_logic=1.2
"""


def main():
    RUN.mkdir(parents=True, exist_ok=True)

    # ngspice lowercases the path in d_cosim's sim_args, so the image is named through a link in
    # the run folder by a relative lowercase name rather than by its absolute path.
    if not CONTROLLER.exists():
        sys.exit(f"demo: {CONTROLLER} is missing, run make ctrl first")
    link = RUN / "muna_ctrl"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(CONTROLLER)
    for cell in (ROOT / "cells").glob("*.sp"):
        text = cell.read_text().replace('"$ROOT/build/muna_ctrl"', '"muna_ctrl"')
        (RUN / cell.name).write_text(text.replace("$ROOT", str(ROOT)))
    osdi = sorted((PDK / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    (RUN / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    deck = (ROOT / "tools" / "demo.sp").read_text().replace("$PDK_ROOT", str(PDK.parent))
    title, body = deck.split("\n", 1)
    (RUN / "demo.sp").write_text(title + "\n" + HEADER + body)
    with open(RUN / "demo.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "demo.sp"], cwd=RUN, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (RUN / "demo.txt").exists():
        sys.exit(f"demo: ngspice failed, see {RUN / 'demo.log'}")

    rows = [line.split() for line in (RUN / "demo.txt").read_text().splitlines()[1:]]
    t, out, zero, valid, current = (list(map(float, column)) for column in zip(*rows))
    samples = []
    vzero = None
    for k in range(1, len(t)):
        if zero[k - 1] < 0.6 <= zero[k]:
            vzero = out[k]
        if valid[k - 1] < 0.6 <= valid[k] and vzero is not None:
            samples.append((t[k], vzero - out[k]))
    if not samples:
        sys.exit(f"demo: no sample was read, because zero and valid never rose, so the controller did not "
                 f"run under d_cosim; see {RUN / 'demo.log'}")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot([x * 1e6 for x in t], out, lw=0.8)
    top.set_ylabel("out (V)")
    top.set_title("MUNA channel at tt, 3.3 V, 27 C (schematic, tools/demo.sp)")
    bottom.step([x * 1e6 for x in t], current, where="post", label="electrode current")
    bottom.plot([s[0] * 1e6 for s in samples], [s[1] / 50e-6 * 1e-12 * 1e9 for s in samples], "o",
                label="sample / (50 us / 1 pF)")
    bottom.set_ylabel("current (nA)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(ROOT / "build" / "demo.png", dpi=100)
    for time, sample in samples:
        print(f"valid at {time * 1e6:7.1f} us: sample {sample:.4f} V, {sample / 50e-6 * 1e-3:.4f} nA")
    print(f"plot: {ROOT / 'build' / 'demo.png'}")


if __name__ == "__main__":
    main()
