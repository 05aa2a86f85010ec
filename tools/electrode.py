"""The channel against the electrode's capacitance at typical (make electrode); writes doc/electrode.md and doc/electrode.png"""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from crossings import figures, tree  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/muna.toml"
CORE_CONFIG = "signoff/muna_core.toml"
ELECTRODES_PF = (5, 10, 20, 50, 100)
BENCHES = ("zero", "wake", "noise")
RUNS = ROOT / "build" / "electrode"
CURRENT = 1e-9
WINDOW = 50e-6
CF_NOMINAL = 1e-12
# the wake bench's third conversion is the settled one that its first_error_pct compares against
SETTLED = 3
HOT = 70

COLUMNS = (
    ("gain_error_pct", "gain error", "%", "{:.3f}"),
    ("sample_error_pct", "1 nA sample error", "%", "{:.3f}"),
    ("zero_pa", "zero-current error, 27 C", "pA", "{:.2f}"),
    ("zero_hot_pa", f"zero-current error, {HOT} C", "pA", "{:.2f}"),
    ("noise_pa", "white noise per sample", "pA rms", "{:.2f}"),
    ("first_error_pct", "first sample error", "%", "{:.3f}"),
)


def label(picofarads, temp=None):
    """How signoff sim names a run at tt with the electrode at picofarads"""
    return f"tt cp={picofarads}p" + (f" temp={temp}" if temp is not None else "")


def run_folder(out, bench, name):
    return out / "spec" / bench / re.sub(r"[ =]", "_", name)


def conversions(log_text):
    """The wake bench's samples, zero level less signal level in V, by conversion number"""
    found = {}
    for match in re.finditer(r"^conversion (\d+): sample (\S+) - (\S+) V\s*$", log_text, re.M):
        found[int(match.group(1))] = float(match.group(2)) - float(match.group(3))
    return found


def settled_sample(log_text):
    samples = conversions(log_text)
    if SETTLED not in samples:
        raise ValueError(f"no sample of conversion {SETTLED} in the wake log")
    return samples[SETTLED]


def gain_errors(sample, cf, zero_pa):
    """The 1 nA sample against I x 50 us / Cf, as it stands and less the zero-current error, in %"""
    ideal = CURRENT * WINDOW / cf
    # zero's input_pa is referred through the nominal 1 pF, so it goes back to volts the same way
    zero_v = zero_pa * 1e-12 * WINDOW / CF_NOMINAL
    return 100 * ((sample - zero_v) / ideal - 1), 100 * (sample / ideal - 1)


def bench_figures(output, bench, name):
    """figures() of tools/crossings.py, with the run's own words where it printed a failure in their place"""
    found = re.search(rf"^{re.escape(bench)} {re.escape(name)}: (.*)$", output, re.M)
    if found and not re.match(r"[A-Za-z_]\w*=", found.group(1)):
        raise ValueError(found.group(1)[:300])
    return figures(output, bench, name)


def number(values, name):
    if name not in values:
        raise ValueError(f"no figure {name}")
    return float(values[name])


def collect(output, out, cf):
    """One row of figures by electrode, and a list of what was missing; a missing figure stays None"""
    rows = {}
    failures = []
    for picofarads in ELECTRODES_PF:
        row = dict.fromkeys(name for name, *_ in COLUMNS)
        rows[picofarads] = row

        def attempt(what, read):
            try:
                return read()
            except (OSError, ValueError) as error:
                failures.append(f"{what} at {picofarads} pF: {error}")
                return None

        row["zero_pa"] = attempt("zero", lambda: number(bench_figures(output, "zero", label(picofarads)), "input_pa"))
        row["zero_hot_pa"] = attempt(f"zero at {HOT} C", lambda: number(
            bench_figures(output, "zero", label(picofarads, HOT)), "input_pa"))
        row["noise_pa"] = attempt("noise", lambda: number(bench_figures(output, "noise", label(picofarads)), "white_pa"))
        row["first_error_pct"] = attempt("wake", lambda: number(
            bench_figures(output, "wake", label(picofarads)), "first_error_pct"))
        log = run_folder(out, "wake", label(picofarads)) / "run.log"
        sample = attempt("wake log", lambda: settled_sample(log.read_text()))
        if sample is not None and cf is not None and row["zero_pa"] is not None:
            row["gain_error_pct"], row["sample_error_pct"] = gain_errors(sample, cf, row["zero_pa"])
    return rows, failures


def noise_followed(rows):
    """False when the noise figure is the same at every electrode, as when the estimate ignores cp"""
    values = [row["noise_pa"] for row in rows.values()]
    if None in values:
        return True
    return max(values) - min(values) > 1e-6 * max(abs(value) for value in values)


def cell(value, form):
    return "(missing)" if value is None else form.format(value)


def table(rows, name, made_on, cf, failures):
    sweep = ",".join(f"{value}p" for value in rows)
    if cf is None:
        cf_text = ["Cf is missing, because the `core` bench of `signoff/muna_core.toml` printed no `cf_ff`."]
    else:
        cf_text = [f"Cf is {cf * 1e15:.1f} fF, one MIM unit charged with 1 pC at tt as the block run measures it,",
                   "from the `core` bench of `signoff/muna_core.toml`."]
    lines = [
        f"Generated by `make electrode` (tools/electrode.py) for the run \"{name}\"; do not edit.",
        "",
        "# Channel against the electrode capacitance",
        "",
        "The electrode's capacitance Cp was swept at the typical corner (tt, 3.3 V, 27 C), while Cdum stays",
        f"at 10 pF. The figures come from `signoff sim signoff/muna.toml {' '.join(BENCHES)} --corner tt",
        f"--at cp={sweep} --samples 0 -j 2` on {made_on}, with the extracted core and no",
        "mismatch.",
        *cf_text,
        "",
        f"The 1 nA sample error is the `wake` bench's conversion {SETTLED} (1 nA has flowed since before the",
        "wake-up, so it is settled) against I x 50 us / Cf. The gain error is the same sample less the",
        "zero-current error at 27 C. The zero-current error is `zero.input_pa`, the second conversion after",
        "a wake-up with no current, referred to the input through 1 pF and 50 us. The white noise is",
        "`noise.white_pa` from the estimate of model/noise.py, and the first sample error is",
        "`wake.first_error_pct`, the first 1 nA sample after `en` against the settled one.",
        "",
        "| Cp | " + " | ".join(f"{title} ({unit})" for _, title, unit, _ in COLUMNS) + " |",
        "|---" * (len(COLUMNS) + 1) + "|",
    ]
    for picofarads, row in rows.items():
        lines.append(f"| {picofarads} pF | " + " | ".join(cell(row[key], form) for key, _, _, form in COLUMNS) + " |")
    if not noise_followed(rows):
        lines += ["", "The noise figure is the same at every Cp, so the estimate in this run took its electrode",
                  "capacitance from its own constant and not from the swept `cp`."]
    if failures:
        lines += ["", "These figures are missing, because their runs failed or printed nothing:", ""]
        lines += [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def plot(rows, name, path):
    electrodes = list(rows)

    def series(key):
        return [math.nan if rows[value][key] is None else rows[value][key] for value in electrodes]

    figure, (gain, zero, noise) = plt.subplots(3, 1, sharex=True, figsize=(5.6, 6.4))
    gain.plot(electrodes, series("gain_error_pct"), "o-", ms=4, label="gain error")
    gain.plot(electrodes, series("sample_error_pct"), "s--", ms=3, label="1 nA sample error")
    gain.set_ylabel("error (%)")
    gain.legend(fontsize=8)
    zero.plot(electrodes, series("zero_pa"), "o-", ms=4, label="27 C")
    zero.plot(electrodes, series("zero_hot_pa"), "s--", ms=3, label=f"{HOT} C")
    zero.axhline(0, color="k", lw=0.5)
    zero.set_ylabel("zero-current error (pA)")
    zero.legend(fontsize=8)
    noise.plot(electrodes, series("noise_pa"), "o-", ms=4)
    noise.set_ylabel("white noise (pA rms)")
    noise.set_xscale("log")
    noise.set_xticks(electrodes, [str(value) for value in electrodes])
    noise.set_xlabel("electrode capacitance Cp (pF)")
    for axis in (gain, zero, noise):
        axis.grid(True, lw=0.3)
    gain.set_title(f"Channel against Cp at tt ({name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def signoff(arguments, log):
    """One signoff sim; its own exit status also counts missed rows, so the figures decide"""
    command = ["signoff", "sim", *arguments]
    print("$ " + " ".join(command), flush=True)
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    text = "".join(lines)
    log.write_text(text)
    return text


def stale_layout():
    gds = ROOT / "build" / "gds" / "muna_core.gds"
    if not gds.exists():
        return "build/gds/muna_core.gds is missing"
    newer = [path.name for path in (ROOT / "layout").glob("*.py") if path.stat().st_mtime > gds.stat().st_mtime]
    return f"build/gds/muna_core.gds is older than {', '.join(newer)}" if newer else ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--label", required=True, help="the run that made the figures, for the titles")
    arguments = parser.parse_args()
    stale = stale_layout()
    if stale:
        sys.exit(f"electrode: {stale}; run make layout first")
    made_on = tree()
    RUNS.mkdir(parents=True, exist_ok=True)

    # Cf at tt, one short run
    core_out = RUNS / "core"
    output = signoff([CORE_CONFIG, "core", "--corner", "tt", "--samples", "0", "-j", "1", "--out", str(core_out)],
                     RUNS / "core.out")
    failures = []
    try:
        cf = number(bench_figures(output, "core", "tt"), "cf_ff") * 1e-15
    except ValueError as error:
        cf = None
        failures.append(f"core at tt: {error}")

    # every bench at every electrode, two runs at a time
    channel_out = RUNS / "channel"
    sweep = ",".join(f"{value}p" for value in ELECTRODES_PF)
    output = signoff([CONFIG, *BENCHES, "--corner", "tt", "--at", f"cp={sweep}", "--samples", "0", "-j", "2",
                      "--out", str(channel_out)], RUNS / "channel.out")
    rows, missing = collect(output, channel_out, cf)
    failures += missing

    text = table(rows, arguments.label, made_on, cf, failures)
    (ROOT / "doc" / "electrode.md").write_text(text)
    plot(rows, arguments.label, ROOT / "doc" / "electrode.png")
    print(text)
    if failures:
        sys.exit("electrode: " + "; ".join(failures))


if __name__ == "__main__":
    main()
