"""Flow bench: flow/run.sh on muna_ctrl, then slack at both corners and the detailed router's violations"""
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

from command import ROOT, run_folder

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "muna_ctrl" / "base"


SLACKS = ("register_slack_ns", "output_slack_ns", "async_slack_ns", "hold_slack_ns")


def read_timing(report, corner):
    """Slacks in ns and the count of unconstrained endpoints from the timing step's figure file"""
    if not report.is_file():
        sys.exit(f"flow: {report} is missing, so the timing of the {corner} corner did not finish")
    values = {}
    for line in report.read_text().splitlines():
        match = re.fullmatch(r"(corner|unconstrained_endpoints|" + "|".join(SLACKS) + r") (\S+)", line.strip())
        if not match:
            sys.exit(f"flow: {report} has a line that is not understood: {line!r}")
        values[match[1]] = match[2]
    if values.get("corner") != corner:
        sys.exit(f"flow: {report} names corner {values.get('corner')}, not {corner}")
    if values.get("unconstrained_endpoints") != "0":
        sys.exit(f"flow: check_setup finds {values.get('unconstrained_endpoints')} unconstrained endpoints at "
                 f"{corner}, see check_setup_{corner}.txt beside {report.name}")
    slacks = {}
    for name in SLACKS:
        try:
            slacks[name] = float(values[name])
        except (KeyError, ValueError):
            sys.exit(f"flow: {report} gives no number for {name}")
        # OpenSTA gives a huge slack where nothing was constrained
        if not math.isfinite(slacks[name]) or abs(slacks[name]) > 1e6:
            sys.exit(f"flow: {name} = {slacks[name]} at {corner}, so no path was timed")
    return slacks


def read_violations(report, log):
    """Violations in the detailed router's last report, which its log must agree with"""
    if not report.is_file():
        sys.exit(f"flow: the detailed router's report {report} is missing")
    if not log.is_file():
        sys.exit(f"flow: the detailed router's log {log} is missing")
    listed = sum(line.startswith("violation type:") for line in report.read_text().splitlines())
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        sys.exit(f"flow: {log} gives no count of violations")
    if int(counts[-1]) != listed:
        sys.exit(f"flow: {report} lists {listed} violations but {log} ends with {counts[-1]}")
    return listed


def main():
    folder = run_folder()
    work = folder / "flow"

    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"flow: flow/run.sh exited with {done.returncode}, see {folder / 'flow.log'}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the flow: {used.ru_utime:.0f} s user, {used.ru_stime:.0f} s system")

    slacks = {corner: read_timing(work / "reports" / STAGE / f"timing_{corner}.txt", corner) for corner in CORNERS}
    violations = read_violations(work / "reports" / STAGE / "5_route_drc.rpt", work / "logs" / STAGE / "5_2_route.log")

    for corner in CORNERS:
        for name in SLACKS:
            print(f"{name.removesuffix('_ns')}_{corner}_ns = {slacks[corner][name]:.3f}")
    print("unconstrained_endpoints = 0")

    # The clocked setup figure is register to register and the output budget. The bound on the
    # asynchronous inputs (en and rst_n to the reset pins, ovr to its two flops) stands apart.
    clocked = min(min(slacks[corner]["register_slack_ns"], slacks[corner]["output_slack_ns"]) for corner in CORNERS)
    print(f"setup_slack_ns = {clocked:.3f}")
    print(f"async_slack_ns = {min(slacks[corner]['async_slack_ns'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks[corner]['hold_slack_ns'] for corner in CORNERS):.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
