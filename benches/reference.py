"""Reference step: the third sample with a 1 mV step of the solution, vcm and vpark against the same deck without it"""
import sys

from command import (ROOT, assemble, channel_subckt, compile_controller, run_ngspice_together, set_params,
                     signoff_paths, write_spiceinit)

FIGURES = ("sample_pa", "lift_mv")


def step_effect(stepped, quiet):
    """The stepped sample less the sample without the step, once each run's step is what it should be"""
    if abs(stepped["lift_mv"] - 1) > 0.01:
        sys.exit(f"reference: the solution rose by {stepped['lift_mv']:g} mV, not 1 mV")
    if quiet["lift_mv"] > 1e-3:
        sys.exit(f"reference: the run without the step moved the solution by {quiet['lift_mv']:g} mV")
    return stepped["sample_pa"] - quiet["sample_pa"]


def main():
    folder, header, netlist = signoff_paths()
    write_spiceinit(folder)
    controller = compile_controller(folder)
    deck = assemble(ROOT / "benches" / "reference.sp", header, netlist, channel_subckt(controller))
    runs = run_ngspice_together(folder, {"stepped": set_params(deck, step_mv=1), "quiet": set_params(deck, step_mv=0)},
                                FIGURES)
    print(f"third sample with the step: {runs['stepped']['sample_pa']:.4f} pA, without it: "
          f"{runs['quiet']['sample_pa']:.4f} pA")
    print(f"error_pa = {step_effect(runs['stepped'], runs['quiet']):.4f}")
    print(f"quiet_pa = {runs['quiet']['sample_pa']:.4f}")


if __name__ == "__main__":
    main()
