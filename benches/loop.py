"""Integrator loop gain with the OTA's output cut from int inside the core

The drawn core holds the OTA and the switch network on one net int, so the loop can't be broken
between two instances. We copy muna_core from the netlist that signoff hands us and move the OTA's
output devices (or, in the schematic, the OTA instance) from int to a new port, into, where
benches/loop.sp injects. Everything else, the parasitics on int included, stays on the switch side.
"""
import re
import subprocess
import sys

from command import ROOT, assemble, signoff_paths, write_spiceinit

DEVICES = {"sg13_hv_nmos": "vcn", "sg13_hv_pmos": "vcp"}


def open_core(netlist):
    found = re.search(r"^\.subckt\s+muna_core\s+([^\n]*)\n(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        sys.exit("loop: no muna_core in the netlist")
    ports = found.group(1).split()
    if "int" not in ports:
        sys.exit("loop: muna_core has no port int")
    lines = []
    cut = []
    for line in re.sub(r"\n\+", " ", found.group(2)).splitlines():
        words = line.split()
        if words and words[0].lower() == "xota" and words[-1] == "muna_ota" and words[5] == "int":
            words[5] = "into"
            cut.append("muna_ota")
        elif len(words) > 5 and words[5] in DEVICES and words[2] == DEVICES[words[5]] and "int" in (words[1], words[3]):
            words[1:4:2] = ["into" if node == "int" else node for node in words[1:4:2]]
            cut.append(words[5])
        lines.append(" ".join(words))
    if sorted(set(cut)) not in (["muna_ota"], sorted(DEVICES)):
        sys.exit(f"loop: the OTA's output was not found on int (cut {cut})")
    return "\n".join([f".subckt muna_core_open {' '.join(ports)} into", *lines, ".ends muna_core_open", ""])


def main():
    folder, header, netlist = signoff_paths()
    write_spiceinit(folder)
    deck = assemble(ROOT / "benches" / "loop.sp", header, netlist, open_core(netlist.read_text()))
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    if done.returncode != 0 or not re.search(r"^phase_margin_deg\s*=", done.stdout, re.M):
        sys.exit(f"loop: ngspice failed, see {folder / 'run.log'}")


if __name__ == "__main__":
    main()
