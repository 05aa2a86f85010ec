"""Controller bench: rtl/muna_ctrl.sv around the channel model in Icarus, with its reset test"""
import os
import subprocess
import sys
from pathlib import Path

from command import ROOT, read_figures

SOURCES = ("rtl/muna_ctrl.sv", "model/muna_model.sv", "tests/ctrl/tb_controller.sv")
FIGURES = ("failures", "unknown_outputs")

# Typical parameters with noise off, so that every sample has one exact value
PLUSARGS = ("+cf=1e-12", "+gain_loss=0", "+i_leak=0", "+i_off=0", "+v_zero=1.65", "+v_thr=0.92", "+noise=0")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR is not set: run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    image = folder / "tb_controller"

    # Compile from this copy's sources, so that a patched RTL is the one simulated
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / name) for name in SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"controller: iverilog failed:\n{done.stderr}")

    done = subprocess.run(["vvp", "-n", str(image), *PLUSARGS], cwd=folder, capture_output=True, text=True)
    (folder / "controller.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"controller: vvp exited with {done.returncode}, see {folder / 'controller.log'}")
    figures = read_figures(done.stdout, FIGURES, "controller")

    # Each failure and unknown has its own line, so the counts must agree with them
    lines = done.stdout.splitlines()
    listed = {"failures": sum(line.startswith("FAIL ") for line in lines),
              "unknown_outputs": sum(line.startswith("UNKNOWN ") for line in lines)}
    for figure, count in listed.items():
        if figures[figure] != count:
            sys.exit(f"controller: {figure} = {figures[figure]:g} but {count} lines report one")

    for line in lines:
        if line.startswith(("FAIL ", "UNKNOWN ", "checked ")):
            print(line)
    print(f"failures = {figures['failures']:g}")
    print(f"unknown_outputs = {figures['unknown_outputs']:g}")


if __name__ == "__main__":
    main()
