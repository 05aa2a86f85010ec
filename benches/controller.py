"""Controller bench: rtl/muna_ctrl.sv around the channel model in Icarus, with its reset test"""
import subprocess
import sys

from command import compile_icarus, read_figures, run_folder

SOURCES = ("rtl/muna_ctrl.sv", "model/muna_model.sv", "tests/ctrl/tb_controller.sv")
FIGURES = ("failures", "unknown_outputs")

# Typical parameters with noise off, so that every sample has one exact value
PLUSARGS = ("+cf=1e-12", "+gain_loss=0", "+i_leak=0", "+i_off=0", "+v_zero=1.65", "+v_thr=0.92", "+noise=0")


def main():
    folder = run_folder()
    image = compile_icarus(folder / "tb_controller", SOURCES, "controller")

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
