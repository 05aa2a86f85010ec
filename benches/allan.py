"""Allan bench: the model's long record at this corner's noise, stepped once a conversion"""
import math
import subprocess
import sys

from command import ROOT, compile_icarus, read_figures, signoff_paths, write_spiceinit

sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import allan  # noqa: E402
import noise  # noqa: E402

# 18 million conversions are 1080 s of input. The curve runs to 252 s, and the minimum is searched
# up to 126 s, an eighth of the record.
CONVERSIONS = 18_000_000
SEED = 1
CURRENT = 1e-9


def main():
    folder, header, netlist = signoff_paths()
    write_spiceinit(folder)

    figures = noise.estimate(folder, header, netlist)
    white = figures["white_pa"] * 1e-12
    flicker_k = figures["flicker_k"]
    print("noise from .noise runs at this corner (model/noise.py, an estimate: ngspice has no periodic noise analysis)")
    print(f"noise_white_pa = {figures['white_pa']:.4f}")
    print(f"noise_flicker_k = {flicker_k:.4e}")

    image = compile_icarus(folder / "tb_allan", ["model/muna_model.sv", "model/tb_allan.sv"], "allan")
    record = folder / "allan_record.txt"
    done = subprocess.run(["vvp", "-n", str(image), f"+record={record}", f"+count={CONVERSIONS}",
                           f"+current={CURRENT:.6e}", "+noise=1", f"+white={white:.6e}",
                           f"+flicker_k={flicker_k:.6e}", f"+seed={SEED}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or read_figures(done.stdout, ["conversions"], "tb_allan")["conversions"] != CONVERSIONS:
        sys.exit(f"allan: the model's record failed, see {folder / 'model.log'}")

    try:
        period, samples = allan.read_record(record)
        result = allan.analyse(samples, period)
    except allan.RecordError as error:
        sys.exit(f"allan: {error}")
    allan.write_csv(result, folder / "allan.csv")
    record.unlink()

    # The noise path against its .noise figure: the record's white rms, from first differences,
    # must be the figure that the model was given.
    drawn = float(math.sqrt(0.5 * ((samples[1:] - samples[:-1]) ** 2).mean()))
    print(f"record_white_pa = {drawn * 1e12:.4f}")
    if abs(drawn / white - 1) > 0.02:
        sys.exit(f"allan: the record's white noise, {drawn * 1e12:.3f} pA, is not the model's "
                 f"{white * 1e12:.3f} pA")

    print("figures: the model's record through tools/allan.py (overlapping Allan deviation, allantools)")
    print(f"min_fa = {result.min_fa:.4f}")
    print(f"min_low_fa = {result.min_low_fa:.4f}")
    print(f"min_high_fa = {result.min_high_fa:.4f}")
    print(f"min_tau_s = {result.min_tau_s:.4g}")
    print(f"longest_tau_s = {result.longest_tau_s:.4g}")
    print(f"min_at_edge = {int(result.min_at_edge)}")
    print(f"floor_tau_s = {result.floor_tau_s:.4g}")
    print(f"turned_up = {int(result.turned_up)}")
    print(allan.minimum_note(result))

    floor = noise.allan_floor(flicker_k)
    print("the flicker floor and where the white noise meets it, from the .noise figures")
    print(f"floor_fa = {floor * 1e15:.4f}")
    print(f"knee_s = {white ** 2 * period / floor ** 2:.4g}")


if __name__ == "__main__":
    main()
