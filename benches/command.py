"""Shared steps of the command benches: their decks, the kit's OSDI and one ngspice run"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def run_folder():
    """The run folder that signoff hands every command bench"""
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR is not set: run this bench through signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def signoff_paths():
    """The run folder, header and netlist that signoff hands a command bench with a corner"""
    try:
        return (run_folder(), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        sys.exit(f"{missing.args[0]} is not set: run this bench through signoff")


def write_spiceinit(folder):
    osdi = Path(pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("".join(f"osdi {osdi / name}.osdi\n" for name in OSDI))


def channel_subckt(controller):
    """muna_channel without its .include lines, its d_cosim pointed at a compiled controller"""
    text = (ROOT / "cells" / "muna_channel.sp").read_text()
    text = re.sub(r"^\.include.*\n", "", text, flags=re.M | re.I)
    if '"$ROOT/build/muna_ctrl"' not in text:
        sys.exit("muna_channel no longer names $ROOT/build/muna_ctrl")
    return text.replace('"$ROOT/build/muna_ctrl"', f'"{controller}"')


def assemble(deck_path, header, netlist, extra=""):
    """A bench deck with the corner's header, the cells' netlist and any extra subcircuits"""
    deck = Path(deck_path).read_text().replace("$PDK_ROOT", pdk_root())
    deck = deck.replace(".include benches/", f".include {ROOT}/benches/")
    deck = re.sub(r"^\.include cells/.*\n", "", deck, flags=re.M | re.I)
    title, body = deck.split("\n", 1)
    return electrode("\n".join([title, f".include {header}", f".include {netlist}", extra, body]))


def electrode(deck):
    """The deck with a row's electrode (SIGNOFF_CP) set again after the fixture's own 10 pF default"""
    if "SIGNOFF_CP" not in os.environ:
        return deck
    lines = deck.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if re.fullmatch(r"\.end\s*", line, re.I)]
    if not ends:
        sys.exit("the deck has no .end line to put the electrode's cp before")
    lines.insert(ends[-1], f".param cp={os.environ['SIGNOFF_CP']}")
    return "\n".join(lines) + "\n"


def compile_icarus(image, sources, bench):
    """An Icarus image of the project's sources, compiled in the run folder so that a patched copy is what runs"""
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / name) for name in sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"{bench}: iverilog failed:\n{done.stderr}")
    return image


def compile_controller(folder):
    return compile_icarus(folder / "muna_ctrl", ["rtl/muna_ctrl.sv"], "muna_ctrl")


def run_ngspice(folder, name, deck, figures):
    """Run one deck in batch and return the figures that it printed, failing on any miss"""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return read_figures(done.stdout, figures, f"{name}.sp")


def set_params(deck, **values):
    """The deck with each named .param value replaced; every name must stand in the deck's .param lines once"""
    for name, value in values.items():
        pattern = rf"^(\.param\b.*?\s){name}=\S+"
        found = re.findall(pattern, deck, flags=re.M | re.I)
        if len(found) != 1:
            sys.exit(f"the deck sets .param {name} {len(found)} times, not once")
        deck = re.sub(pattern, lambda match: f"{match.group(1)}{name}={value}", deck, flags=re.M | re.I)
    return deck


def run_ngspice_together(folder, decks, figures):
    """Run several decks side by side, one thread each, and return each one's figures by name"""
    running = {}
    for name, deck in decks.items():
        (folder / f"{name}.sp").write_text(deck)
        log = open(folder / f"{name}.log", "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT, text=True), log)
    results = {}
    for name, (process, log) in running.items():
        process.wait()
        log.close()
        if process.returncode != 0:
            sys.exit(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
        results[name] = read_figures((folder / f"{name}.log").read_text(), figures, f"{name}.sp")
    return results


def read_figures(text, figures, source):
    values = {}
    for figure in figures:
        found = re.findall(rf"^{figure}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            sys.exit(f"{source}: expected one line '{figure} = number', found {len(found)}")
        try:
            values[figure] = float(found[0])
        except ValueError:
            sys.exit(f"{source}: {figure} = {found[0]} is not a number")
    return values
