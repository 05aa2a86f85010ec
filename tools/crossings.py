"""Crossing runs of the channel's blocks, written to doc/crossings.md (make crossings)"""
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossings.toml"
CELLS = ROOT / "cells"
PARALLEL = 3

CROSSINGS = {
    "slow_cold_high": "ss, 3.6 V, 0 C, resistors and MIM wcs, vdd_logic 1.08 V",
    "fast_hot_low": "ff, 3.0 V, 70 C, resistors and MIM bcs, vdd_logic 1.32 V",
    "slow_hot": "ss, 3.0 V, 70 C, resistors and MIM wcs",
    "fast_cold": "ff, 3.6 V, 0 C, resistors and MIM bcs",
    "slow_low_passives": "ss, 3.0 V, 0 C, resistors and MIM bcs",
    "fast_high_passives": "ff, 3.6 V, 70 C, resistors and MIM wcs",
    "low_supply_low_mim": "tt, 3.0 V, 27 C, MIM bcs (the low capacitance)",
    "typical_hot_high": "tt, 3.6 V, 70 C",
    "slow_hot_high": "ss, 3.6 V, 70 C, resistors and MIM wcs",
    "tt": "tt, 3.3 V, 27 C",
    "slow": "ss, 3.0 V, 0 C, resistors and MIM wcs, the sign-off slow corner",
}
BLOCKS = ["bias_start", "ota_dc", "buffer_loop", "comparator", "drivers", "core"]
BLOCK_CROSSINGS = ["slow_cold_high", "fast_hot_low", "slow_hot", "fast_cold", "slow_low_passives",
                   "fast_high_passives"]

# (bench, corner, mismatch samples)
CASES = [(bench, corner, 0) for bench in BLOCKS for corner in BLOCK_CROSSINGS] + [
    ("full_scale", "low_supply_low_mim", 5),
    ("supply_dead_logic", "typical_hot_high", 0),
    ("supply_dead_logic", "slow_hot_high", 0),
    ("negative", "tt", 0),
    ("negative", "slow", 0),
]


def figures(output, bench, corner):
    """The figures that signoff sim printed for one run, as name to text"""
    found = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", output, re.M)
    if not found:
        raise ValueError(f"no figures of {bench} at {corner}")
    if found.group(1).startswith("ngspice:"):
        raise ValueError(f"{bench} at {corner} did not simulate: {found.group(1)}")
    values = {}
    for item in found.group(1).split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise ValueError(f"garbled figure {item!r} of {bench} at {corner}")
        if not re.fullmatch(r"[-+0-9.eE]+(\.\.[-+0-9.eE]+)?", value):
            raise ValueError(f"{name} of {bench} at {corner} is {value!r}")
        values[name] = value
    return values


def library(config_text):
    """Listed cells of a configuration, and those of them with a layout, which signoff extracts"""
    config = tomllib.loads(config_text)
    listed = set(config["library"]["cells"])
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    return listed, drawn


def deck_of(config_text, bench):
    for entry in tomllib.loads(config_text).get("bench", []):
        if entry["name"] == bench and "deck" in entry:
            return ROOT / entry["deck"]
    raise ValueError(f"{bench} has no deck in {CONFIG}")


def cells_used(deck_text, drawn, folder=CELLS):
    """Project cells that a deck includes from cells/, without looking inside a drawn cell"""
    used = set()
    pending = re.findall(r"^\.include\s+cells/(\w+)\.sp\s*$", deck_text, re.M | re.I)
    while pending:
        cell = pending.pop()
        if cell in used:
            continue
        used.add(cell)
        if cell not in drawn:
            text = (folder / f"{cell}.sp").read_text()
            pending += re.findall(r"^\.include\s+(\w+)\.sp\s*$", text, re.M | re.I)
    return used


def netlist_text(used, drawn):
    extracted = sorted(used & drawn)
    schematic = sorted(used - drawn)
    if not extracted:
        return "schematic " + ", ".join(schematic)
    text = "extracted " + ", ".join(extracted)
    return text + (" with schematic " + ", ".join(schematic) if schematic else "")


def run_cells(text):
    """Project cells of a run's cells.spice, each True where signoff took it from its layout"""
    if not text.startswith("* The cells of bench "):
        raise ValueError("the run's cells.spice does not begin as signoff writes it")
    return {found[1]: bool(found[2]) for found in re.finditer(r"^\* (muna_\w+)(, extracted by \w+)?$", text, re.M)}


def check_netlist(cells, used, listed, drawn):
    """The run's netlist against the listed cells that the deck includes, drawn ones from their layout"""
    for cell in sorted(set(cells) | (used & listed)):
        if cell not in cells:
            raise ValueError(f"the run's netlist lacks {cell}, which the deck includes")
        if cell not in used:
            raise ValueError(f"the run's netlist holds {cell}, which the deck does not include")
        if cells[cell] != (cell in drawn):
            taken = "layout" if cells[cell] else "schematic"
            raise ValueError(f"signoff took {cell} from its {taken}, against its entry in {CONFIG}")


def status_word(status):
    """signoff's status without 'on the schematic', which signoff sim adds even to runs of the extracted core"""
    return re.sub(r" on the schematic$", "", status)


def tree():
    """The commit that the runs were made on, and whether the tree had changed since"""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        return "a tree outside git"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":(exclude)doc"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"the tree of commit {commit.stdout.strip()}" + (" with uncommitted changes" if changed else "")


def rows(table):
    """Rows of the table.md that signoff sim leaves: row, limit, worst, unit, where, status"""
    found = []
    for line in table.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"table line with {len(cells)} cells: {line!r}")
        found.append(cells[:5] + cells[7:])
    return found


def run(bench, corner, samples, config_text):
    # signoff sim exits non-zero on a missed row too, so a run counts as failed only where its
    # figures or its table can't be read
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    spec = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec"
    table = spec / "table.md"
    netlist_file = spec / bench / (f"{corner}_sample_1" if samples else corner) / "cells.spice"
    table.unlink(missing_ok=True)
    netlist_file.unlink(missing_ok=True)
    started = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - started
    listed, drawn = library(config_text)
    try:
        used = cells_used(deck_of(config_text, bench).read_text(), drawn)
        check_netlist(run_cells(netlist_file.read_text()), used, listed, drawn)
        values = figures(done.stdout, bench, corner) if samples == 0 else {}
        checked = rows(table.read_text())
        netlist, failure = netlist_text(used, drawn), ""
    except (OSError, ValueError) as error:
        values, checked, netlist, failure = {}, [], "", str(error)
    return {"bench": bench, "corner": corner, "samples": samples, "figures": values, "rows": checked,
            "netlist": netlist, "failure": failure, "seconds": seconds, "output": done.stdout + done.stderr}


def header(made_on):
    return [
        "# Crossing runs",
        "",
        "Generated by `make crossings` (tools/crossings.py); do not edit. Each block's shortest bench",
        "and three short channel decks ran once through `signoff sim sweeps/crossings.toml` at the",
        "crossings of the specified ranges that the sign-off corners do not reach. The figures are from",
        f"the runs on {made_on}.",
        "",
        "The netlist column names the cells of each run. The channel decks and the core bench hold the",
        "extracted core (`muna_core`, with the OTA and the switches inside it) and the schematics of",
        "the other blocks and the pin, and the block benches are schematics alone. Status and limits",
        "are signoff's, for the rows of our own in sweeps/crossings.toml. signoff sim words the status",
        "of these runs \"met on the schematic\" even where the core is extracted, so that phrase is left out",
        "here and the netlist column says what ran.",
        "",
        "| crossing | conditions |",
        "|---|---|",
        *[f"| {name} | {text} |" for name, text in CROSSINGS.items()],
        "",
        "| bench | crossing | netlist | row | limit | worst | status | run time |",
        "|---|---|---|---|---|---|---|---|",
    ]


def main():
    by_bench = {}
    for case in CASES:
        by_bench.setdefault(case[0], []).append(case)

    config_text = (ROOT / CONFIG).read_text()

    # one bench's runs share a folder, so they go one after another
    def bench_runs(cases):
        return [run(*case, config_text) for case in cases]

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = [result for runs in pool.map(bench_runs, by_bench.values()) for result in runs]

    lines = header(tree())
    failed = []
    for result in results:
        where = result["corner"] + (f", {result['samples']} mismatch samples" if result["samples"] else "")
        if result["failure"]:
            failed.append(result)
            lines.append(f"| {result['bench']} | {where} | | (no result) | | | failed: {result['failure']} "
                         f"| {result['seconds']:.0f} s |")
            continue
        for row, limit, worst, unit, _, status in result["rows"]:
            lines.append(f"| {result['bench']} | {where} | {result['netlist']} | {row} | {limit} {unit} | "
                         f"{worst} {unit} | {status_word(status)} | {result['seconds']:.0f} s |")
    lines += ["", "## Figures", "", "| bench | crossing | figures |", "|---|---|---|"]
    for result in results:
        if result["figures"]:
            text = ", ".join(f"{name} = {value}" for name, value in result["figures"].items())
            lines.append(f"| {result['bench']} | {result['corner']} | {text} |")
    lines.append("")
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines))
    print("\n".join(lines))
    for result in failed:
        print(f"crossings: {result['bench']} at {result['corner']} did not run:\n{result['output'][-2000:]}",
              file=sys.stderr)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
