"""Supply rejection: the channel's five samples with a sine on vdd against the same deck without it"""
import os
import sys

from command import (ROOT, assemble, channel_subckt, compile_controller, run_ngspice_together, set_params,
                     signoff_paths, write_spiceinit)

AMPLITUDE_MV = 20
DEFAULT_HZ = 7.3e3
SAMPLES = tuple(f"sample{k}_pa" for k in range(1, 6))


def worst_change(moved, quiet):
    """The largest change of a sample against the run without ripple, in pA"""
    if len(moved) != len(quiet) or not moved:
        sys.exit("ripple: the runs read different numbers of samples")
    return max(abs(value - base) for value, base in zip(moved, quiet))


def main():
    folder, header, netlist = signoff_paths()
    write_spiceinit(folder)
    # make ripple sets the frequency; the row reads the default
    frequency = float(os.environ.get("MUNA_RIPPLE_HZ", DEFAULT_HZ))
    controller = compile_controller(folder)
    deck = assemble(ROOT / "benches" / "ripple.sp", header, netlist, channel_subckt(controller))
    decks = {"moved": set_params(deck, ripple_mv=AMPLITUDE_MV, ripple_hz=f"{frequency:g}"),
             "quiet": set_params(deck, ripple_mv=0, ripple_hz=f"{frequency:g}")}
    runs = run_ngspice_together(folder, decks, SAMPLES)

    moved = [runs["moved"][name] for name in SAMPLES]
    quiet = [runs["quiet"][name] for name in SAMPLES]
    print(f"{AMPLITUDE_MV} mV at {frequency:g} Hz on vdd, 1 nA, samples in pA referred to the input")
    print("with ripple:    " + " ".join(f"{value:9.3f}" for value in moved))
    print("without ripple: " + " ".join(f"{value:9.3f}" for value in quiet))
    worst = worst_change(moved, quiet)
    print(f"worst_pa = {worst:.4f}")
    print(f"per_mv_pa = {worst / AMPLITUDE_MV:.4f}")
    print(f"quiet_pa = {quiet[0]:.4f}")


if __name__ == "__main__":
    main()
