"""Tenfold reltol check of the channel's transient benches at every corner (design review R6, R20)

Usage: python3 tools/tolerance.py [BENCH ...]   (every transient bench by default, about 40 minutes)
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/muna.toml"
BENCHES = ["supply", "supply_dead_logic", "wake", "zero", "inl", "pattern"]
LOOSE = "reltol=1e-3"
TIGHT = "reltol=1e-4"
PARALLEL = 3

# zero reads its second conversion; the tightened run is repeated reading the third
THIRD_CONVERSION = [("tran 200n 121u uic", "tran 200n 176u uic"), ("let k = 2\n", "let k = 3\n")]
CONVERSIONS_MOVE_PA = 0.2


def figure(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log.read_text(), re.M)
    if not found:
        sys.exit(f"tolerance: no {name} in {log}")
    value = float(found[-1])
    if not math.isfinite(value):
        sys.exit(f"tolerance: {name} in {log} is {found[-1]}")
    return value


def rows():
    """Binding rows as (bench, figure, corners or None, smallest bound magnitude)"""
    found = []
    for path in ("signoff/muna.limits.toml", CONFIG):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if row.get("stretch"):
                continue
            bench, name = row["figure"].split(".")
            bound = min(abs(row[key]) for key in ("min", "max") if key in row)
            found.append((bench, name, row.get("corners"), bound))
    return found


def tenths(bench, corner, binding):
    limits = {}
    for row_bench, name, corners, bound in binding:
        if row_bench == bench and (corners is None or corner in corners):
            limits[name] = min(bound, limits.get(name, bound))
    return {name: bound / 10 for name, bound in limits.items()}


def tighten(folder, spice_init, edits=()):
    deck = (folder / "run.sp").read_text()
    for old, new in [(LOOSE, TIGHT), *edits]:
        if deck.count(old) != 1:
            sys.exit(f"tolerance: {folder / 'run.sp'} does not hold {old!r} once")
        deck = deck.replace(old, new)
    (folder / "run.sp").write_text(deck)
    started = time.time()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(spice_init)))
    if done.returncode != 0:
        sys.exit(f"tolerance: ngspice failed on {folder / 'run.sp'}")
    return time.time() - started


def run(bench, binding, conversions):
    subprocess.run(["signoff", "sim", CONFIG, bench, "--samples", "0"], cwd=ROOT, check=True)
    generated = ROOT / "build" / "signoff" / f"muna.sim.{bench}"
    runs = sorted(path for path in (generated / "spec" / bench).iterdir() if (path / "run.sp").exists())
    if not runs:
        sys.exit(f"tolerance: signoff sim left no run of {bench}")

    # tightened copies, and for zero a tightened copy that reads the third conversion too
    jobs = []
    for loose in runs:
        copy = ROOT / "build" / "tolerance" / bench / loose.name
        jobs.append((loose, copy, ()))
        if bench == "zero":
            jobs.append((loose, copy.with_name(copy.name + "_third"), THIRD_CONVERSION))
    for loose, copy, _ in jobs:
        shutil.rmtree(copy, ignore_errors=True)
        shutil.copytree(loose, copy, symlinks=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        seconds = list(pool.map(lambda job: tighten(job[1], generated / "spice", job[2]), jobs))
    taken = {copy: second for (_, copy, _), second in zip(jobs, seconds)}

    lines = []
    for loose in runs:
        copy = ROOT / "build" / "tolerance" / bench / loose.name
        corner = loose.name.split("_temp")[0]
        for name, tenth in sorted(tenths(bench, corner, binding).items()):
            before = figure(loose / "run.log", name)
            after = figure(copy / "run.log", name)
            within = "yes" if abs(after - before) < tenth else "no"
            lines.append(f"| {bench}.{name} | {loose.name} | {before:.4g} | {after:.4g} | {after - before:+.3g} "
                         f"| {tenth:.3g} | {within} | {taken[copy]:.0f} s |")
        if bench == "zero":
            second = figure(copy / "run.log", "input_pa")
            third = figure(copy.with_name(copy.name + "_third") / "run.log", "input_pa")
            within = "yes" if abs(second - third) < CONVERSIONS_MOVE_PA else "no"
            conversions.append(f"| zero.input_pa | {loose.name} | {second:.4g} | {third:.4g} | {second - third:+.3g} "
                               f"| {CONVERSIONS_MOVE_PA} | {within} |")
    return lines


def main():
    benches = sys.argv[1:] or BENCHES
    binding = rows()
    lines = []
    conversions = []
    for bench in benches:
        lines += run(bench, binding, conversions)
    text = [
        "# Numerical tolerance of the transient benches",
        "",
        "Generated by tools/tolerance.py; do not edit. Each transient bench ran through `signoff sim` at",
        f"every corner with the deck's {LOOSE} (no mismatch, the schematic), and again with {TIGHT} on",
        "the same generated deck (design review, findings R6 and R20). A figure may use the looser",
        "tolerance where it moves by less than a tenth of its tightest binding limit at that corner.",
        "",
        f"| figure | run | {LOOSE} | {TIGHT} | difference | a tenth of the limit | within | tightened run |",
        "|---|---|---|---|---|---|---|---|",
        *lines,
        "",
        "The `zero` deck reads the second conversion after a wake-up. Its tightened run was repeated",
        "reading the third. The second serves where the figure moves by less than",
        f"{CONVERSIONS_MOVE_PA} pA.",
        "",
        "| figure | run | second conversion | third conversion | difference | allowed | within |",
        "|---|---|---|---|---|---|---|",
        *conversions,
        "",
    ]
    (ROOT / "doc" / "tolerance.md").write_text("\n".join(text))
    print("\n".join(text))


if __name__ == "__main__":
    main()
