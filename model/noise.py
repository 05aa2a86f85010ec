"""Noise per sample of the integrator, an estimate from .noise runs at one corner"""
import array
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from command import write_spiceinit  # noqa: E402
BOLTZMANN = 1.380649e-23

CYCLE = 1e-6
WINDOW = 50e-6
CF = 1e-12
CF_DUMMY = 1e-12
C_DUMMY = 10e-12
C_WIRE = 50e-15  # the estimated wire from the pin
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def electrode_capacitance(text):
    """A row's cp as signoff hands it over (50p), or the fixture's 10 pF when no row sets it"""
    text = text.strip().lower()
    return float(text[:-1]) * PREFIXES[text[-1]] if text[-1:] in PREFIXES else float(text)


C_ELECTRODE = electrode_capacitance(os.environ.get("SIGNOFF_CP", "10p"))
C_INPUT = C_ELECTRODE + C_WIRE
C_LOAD = 4e-12
R_ELECTRODE = 1e9
R_VCM = 1e3  # the fixture's line from the solution to vcm
AMPS_PER_VOLT = 1e-9  # the fixture's stimulus, 1 V of isrc for 1 nA into in

# The reference that drives vcm is taken as white against the solution over this band.
REFERENCE_BAND = (1e4, 1e6)
LINE_TOLERANCE = 0.03

# The figures integrate up to 1 GHz, ten times S1d's mode between Cf' and Cdum (near 100 MHz),
# the fastest that a switch freezes. Higher up the densities come from modes inside one node (MIM
# plate resistance, gate coupling) that no switch freezes; the sweep goes on to 100 GHz only to
# show how little they hold.
SWEEP = "dec 20 0.1 100g"
BAND = (0.1, 1e9)

# switch states phi1 (S1), phi1d (S1d), rst (S2), rstd (S2d), phi2 (S4)
CONFIGURATIONS = {
    "integrate": (1, 1, 0, 0, 0),
    "settle": (1, 1, 1, 1, 0),
    "reset": (0, 1, 1, 1, 1),
    "auto_zero": (0, 1, 0, 0, 1),
    "hold": (0, 0, 0, 0, 0),
}
SOURCES = ("vphi1", "vphi1d", "vrst", "vrstd", "vphi2")
CLOSED = ({"s1"}, {"s1d"}, {"s2"}, {"s2d"}, {"s4"})
SWITCHES = ("S1", "S1d", "S2", "S2d", "S4")
CYCLES = 60

# The controller's switch states (phi1, phi1d, rst, rstd, phi2) in the first and second half of
# each conversion cycle, in the steady loop after the wake-up. tests/tools/test_ctrl_phases.py
# holds it to rtl/muna_ctrl.sv.
PHASES = (
    "00000 00000",  # 0
    "00000 00110",  # 1
    "11110 11110",  # 2
    "11100 11000",  # 3
    *["11000 11000"] * 6,  # 4 to 9
    "00000 00000",  # 10
    "01111 01111",  # 11
    "01111 01111",  # 12
    "01101 01001",  # 13
    "00001 00001",  # 14
    "00000 00000",  # 15
    "00000 00000",  # 16
    *["11000 11000"] * 43,  # 17 to 59
)

RUNS = {
    "integrate_in": ("integrate", "v(in)"),
    "integrate_charge": ("integrate", "v(charge)"),
    "integrate_int": ("integrate", "v(int)"),
    "auto_zero_dum": ("auto_zero", "v(dum)"),
    "settle_island": ("settle", "v(island)"),
    "reset_island": ("reset", "v(island)"),
    "hold_out": ("hold", "v(out)"),
    "hold_vcm": ("hold", "v(vcm)"),
}

# ngspice has no periodic noise analysis, so every level that a switch freezes is taken from a
# .noise run of the configuration that holds just before the switch opens, and the sample adds
# them up as differences. Each entry is one difference: the later frozen level, the earlier one
# (none when its partner sits in another entry) and the time between them. A level is a run and
# its scale to volts at int. S1 and S1d open on the same edge, so the charge run carries the
# dummy node's level at that edge with the input node's. The levels that the zero and signal
# samples share (Cf's reset, C_AZ at the S4 opening, the island between its resets) cancel.
# S2 opening half a cycle after S2d freezes nothing of its own, because after the settle the loop
# holds sum on dum until S1 opens, and after the reset Cf's level is common to both samples.
# phase_order() finds these edges in the controller's table and stops on any other order.
PAIRS = (
    ("input node as S1 opens into cycles 0 and 10", ("integrate_charge", 1.0),
     ("integrate_in", C_INPUT / CF), 50 * CYCLE),
    ("dummy island as S2d opens into cycles 3 and 13", ("reset_island", C_INPUT / CF),
     ("settle_island", C_INPUT / CF), 10 * CYCLE),
    ("dummy node as S1d opens into cycle 14", ("auto_zero_dum", 1.0), None, 0.0),
    ("out at the zero and signal samples, cycles 16 and 1", ("hold_out", 1.0),
     ("hold_out", 1.0), 45 * CYCLE),
)

TERMS = {
    "ota": ("ota", "bias"),
    "cp": ("s1",),
    "dummy": ("s1d", "s2d"),
    "vcm": ("vcm_line",),
    "buffer": ("buffer",),
    "other": ("s2", "s4", "drivers", "comparator", "passive", "pin", "park_line"),
}
OUTSIDE = {"xbias": "bias", "xref": "bias", "xbuf": "buffer", "xcmp": "comparator",
           "xdrv": "drivers", "xcout": "passive", "xpin": "pin", "xisos1": "pin", "xisos1d": "pin"}
ELECTRODE = {"rel": "electrode", "rvcm": "vcm_line", "rpark": "park_line"}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


class NoiseError(Exception):
    pass


def half_cycles(phases):
    """Switch states of every half cycle of the loop as tuples of 0 and 1"""
    states = []
    for cycle, row in enumerate(phases):
        halves = row.split()
        if len(halves) != 2 or not all(len(half) == len(SWITCHES) and set(half) <= {"0", "1"} for half in halves):
            raise NoiseError(f"phase table, cycle {cycle}: {row!r} is not two halves of {len(SWITCHES)} switch states")
        states += [tuple(int(state) for state in half) for half in halves]
    if len(states) != 2 * CYCLES:
        raise NoiseError(f"phase table: {len(states) // 2} cycles for {CYCLES}")
    return states


def edge_name(index):
    cycle, half = divmod(index, 2)
    return f"mid-cycle {cycle}" if half else f"the edge into cycle {cycle}"


def phase_order(phases):
    """Half cycles at which the pairs' levels freeze, read from the controller's phase table.

    Raises NoiseError on any edge that PAIRS and RUNS do not model.
    """
    states = half_cycles(phases)
    integrate, settle, reset, auto_zero, hold = (CONFIGURATIONS[name] for name in
                                                 ("integrate", "settle", "reset", "auto_zero", "hold"))
    openings = []
    for index, state in enumerate(states):
        before = states[index - 1]
        opened = [name for name, was, now in zip(SWITCHES, before, state) if was > now]
        closed = [name for name, was, now in zip(SWITCHES, before, state) if now > was]
        where = edge_name(index)
        if opened and closed:
            raise NoiseError(f"{' and '.join(opened)} open at {where} as {' and '.join(closed)} close")
        if opened == ["S1", "S1d"] and before == integrate and state == hold:
            openings.append(("input", index))
        elif opened == ["S2d"] and before == settle:
            openings.append(("island after settle", index))
        elif opened == ["S2d"] and before == reset:
            openings.append(("island after reset", index))
        elif opened == ["S2"] and state == integrate:
            openings.append(("loop after settle", index))
        elif opened == ["S2"] and state == auto_zero:
            openings.append(("Cf after reset", index))
        elif opened == ["S1d"] and before == auto_zero:
            openings.append(("dummy node", index))
        elif opened == ["S4"] and state == hold:
            openings.append(("auto-zero", index))
        elif "S1d" in opened and state[0]:
            raise NoiseError(f"S1d opens at {where} while S1 stays closed")
        elif "S1" in opened and state[1]:
            raise NoiseError(f"S1 opens at {where} while S1d stays closed")
        elif "S1" in opened and not before[1]:
            raise NoiseError(f"S1 opens at {where} after S1d, and the pairs model both opening on the same edge")
        elif opened:
            raise NoiseError(f"{' and '.join(opened)} open at {where} from {before}, an edge that "
                             "the pairs do not model")
        if closed and state[0] and not state[1]:
            raise NoiseError(f"S1 closes at {where} with S1d open")
        if closed and state[1] and not state[0] and state != reset:
            raise NoiseError(f"S1d closes at {where} with S1 open outside the island's reset")

    # one conversion, starting where the settle phase lets the island go
    kinds = [kind for kind, _ in openings]
    expected = ["island after settle", "loop after settle", "input", "island after reset", "Cf after reset",
                "dummy node", "auto-zero", "input"]
    start = kinds.index("island after settle") if "island after settle" in kinds else 0
    turned = openings[start:] + openings[:start]
    if [kind for kind, _ in turned] != expected:
        raise NoiseError(f"the switch openings come as {', '.join(kinds)}, and the pairs model "
                         f"{', '.join(expected)}")
    times = [index for _, index in turned]
    order = {
        "settle_island": times[0], "settle_loop": times[1], "settle_input": times[2],
        "reset_island": times[3], "reset_cf": times[4], "dummy_node": times[5], "auto_zero": times[6],
        "integrate_input": times[7],
        "input_lag": (times[7] - times[2]) % len(states) * CYCLE / 2,
        "island_lag": (times[3] - times[0]) % len(states) * CYCLE / 2,
    }
    for pair, key in ((0, "input_lag"), (1, "island_lag")):
        if abs(order[key] / PAIRS[pair][3] - 1) > 1e-9:
            raise NoiseError(f"{PAIRS[pair][0]}: the phase table puts {order[key] / CYCLE:g} cycles "
                             f"between the two levels, the pair {PAIRS[pair][3] / CYCLE:g}")
    return order


def subcircuits(text):
    cells = {}
    current = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = ([port.lower() for port in words[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current:
            cells[current][1].append([word.lower() for word in words])
    return cells


def core_groups(netlist_text):
    """Group of every noisy device in muna_core, keyed by its instance path below the core"""
    cells = subcircuits(netlist_text)
    if "muna_core" not in cells:
        raise NoiseError("no muna_core in the netlist")
    groups = {}

    def walk(cell, nets, path):
        ports, lines = cells[cell]
        local = dict(zip(ports, nets))
        for words in lines:
            if not words[0].startswith("x"):
                continue
            fields = [word for word in words[1:] if "=" not in word]
            model, nodes = fields[-1], [local.get(node, f"{'.'.join(path)}.{node}") for node in fields[:-1]]
            key = path + (words[0],)
            if model in cells:
                walk(model, nodes, key)
            elif model in MOS:
                gate = nodes[1]
                if gate == "phi1_h":
                    groups[key] = "s1"
                elif gate == "phi1d_h":
                    groups[key] = "s1d"
                elif gate == "rst_h":
                    groups[key] = "s2"
                elif gate == "rstd_h":
                    groups[key] = "s2d"
                elif gate == "phi2_h":
                    groups[key] = "s4"
                else:
                    groups[key] = "ota"
            else:
                groups[key] = "passive"

    walk("muna_core", cells["muna_core"][0], ())
    if not {"s1", "s1d", "s2", "s2d", "s4", "ota"} <= set(groups.values()):
        raise NoiseError(f"muna_core lacks a switch or the OTA ({sorted(set(groups.values()))})")
    return groups


def island_node(netlist_text):
    core = subcircuits(netlist_text)["muna_core"][1]
    if any("xsw_dumin" in words for words in core):
        return "xcore.xsw_dumin"
    if any(words[0] == "xsw" and words[-1] == "muna_switches" for words in core):
        return "xcore.xsw.dumin"
    raise NoiseError("the dummy island (dumin) is not found in muna_core")


def group_of(device, core):
    parts = device.split(".")
    if len(parts) < 3:
        raise NoiseError(f"noise source {device} is outside every block")
    if parts[1] == "xcore":
        key = tuple(parts[2:-1])
        if key not in core:
            raise NoiseError(f"noise source {device} is not in the core's netlist")
        return core[key]
    if parts[1] == "xel" and parts[-1] in ELECTRODE:
        return ELECTRODE[parts[-1]]
    if parts[1] in OUTSIDE:
        return OUTSIDE[parts[1]]
    raise NoiseError(f"noise source {device} belongs to no group")


def read_raw(path):
    data = path.read_bytes()
    head, found, body = data.partition(b"Binary:\n")
    if not found:
        raise NoiseError(f"{path.name} is not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    if fields.get("Plotname", "").strip() != "Noise Spectral Density Curves":
        raise NoiseError(f"{path.name} holds no noise densities")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = lines.index("Variables:") + 1
    names = [line.split("\t")[2] for line in lines[start:start + count]]
    values = array.array("d")
    values.frombytes(body[:8 * count * points])
    if len(values) != count * points:
        raise NoiseError(f"{path.name} is truncated")
    return {name: list(values[index::count]) for index, name in reversed(list(enumerate(names)))}


def device_powers(vectors, run):
    """Power density of every device at the output, and the output's own"""
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_")}
    names.discard("spectrum")
    devices = [name for name in names
               if not any(name[:index] in names for index, char in enumerate(name) if char == "_")]
    if not devices or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{run}: no noise sources")
    for name, vector in vectors.items():
        if not all(math.isfinite(value) and value >= 0 for value in vector):
            raise NoiseError(f"{run}: {name} is negative or not finite")
    powers = {device: [value * value for value in vectors["onoise_" + device]] for device in devices}
    total = [value * value for value in vectors["onoise_spectrum"]]
    for index, value in enumerate(total):
        parts = sum(power[index] for power in powers.values())
        if not value > 0 or abs(parts / value - 1) > 0.01:
            raise NoiseError(f"{run}: the sources do not add up to the output at point {index}")
    return powers, total


def input_current(power, output_power, input_density):
    """Current density into in, A/sqrt(Hz), of a power density at the output

    ngspice's inoise_spectrum is the whole output's density over the gain from the stimulus, so
    their ratio gives that gain, which holds for any part of the output's power.
    """
    if not (output_power > 0 and input_density > 0):
        raise NoiseError("the output or input-referred density is zero, so no gain from the stimulus")
    gain_squared = output_power / input_density ** 2
    return math.sqrt(power / gain_squared) * AMPS_PER_VOLT


def pair_variance(frequency, late, early, lag, start, stop):
    """Variance of late(t) - early(t - lag) from start to stop, the two coherent at every frequency"""
    total = 0.0
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        if low < start * (1 - 1e-9) or high > stop * (1 + 1e-9):
            continue
        total += (late[index] + late[index + 1]) / 2 * (high - low)
        if early is None:
            continue
        cross = (math.sqrt(late[index] * early[index]) + math.sqrt(late[index + 1] * early[index + 1])) / 2
        turn = 2 * math.pi * lag
        total += (early[index] + early[index + 1]) / 2 * (high - low)
        total -= 2 * cross * (math.sin(turn * high) - math.sin(turn * low)) / turn
    return total


def flicker(frequency, power):
    """Density at 1 Hz and the log-log slope of the power density from 0.1 Hz to 10 Hz"""
    unit = [index for index, value in enumerate(frequency) if abs(value - 1) < 1e-6]
    low = [index for index, value in enumerate(frequency) if 0.1 * (1 - 1e-9) <= value <= 10 * (1 + 1e-9)]
    if not unit or len(low) < 3 or not all(power[index] > 0 for index in low):
        raise NoiseError("no positive density at 1 Hz and the decades around it")
    xs = [math.log10(frequency[index]) for index in low]
    ys = [math.log10(power[index]) for index in low]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return math.sqrt(power[unit[0]]), slope


def referred(volts_squared):
    """pA rms at the input for a variance at int, through the nominal Cf and window"""
    return math.sqrt(max(volts_squared, 0.0)) * CF / WINDOW * 1e12


def line_density(frequency, power, kt, resistance=R_VCM, band=REFERENCE_BAND):
    """Density of the vcm line at vcm over the band, in V/sqrt(Hz), and its power against 4kTR.

    Raises NoiseError unless every point of the band lies within LINE_TOLERANCE of 4kTR.
    """
    points = [value for value, at in zip(power, frequency) if band[0] * (1 - 1e-9) <= at <= band[1] * (1 + 1e-9)]
    if len(points) < 3:
        raise NoiseError(f"fewer than three points from {band[0]:g} to {band[1]:g} Hz")
    thermal = 4 * kt * resistance
    ratios = [value / thermal for value in points]
    worst = max(ratios, key=lambda ratio: abs(ratio - 1))
    if abs(worst - 1) > LINE_TOLERANCE:
        raise NoiseError(f"the vcm line makes {worst:.3f} of 4kTR at {resistance:g} Ohm in the reference's band")
    mean = sum(points) / len(points)
    return math.sqrt(mean), mean / thermal


def reference_figures(own_variance, vcm_variance, band_variance, density):
    """MUNA's own noise, the reference's term, their total and the reference's term per nV/sqrt(Hz)

    The variances are at int in V^2, band_variance being the part of the reference's term within
    REFERENCE_BAND, and density is the vcm line's own in V/sqrt(Hz). The line's noise moves vcm
    against the solution as a reference of that density would, so the term scales with it.
    """
    if not density > 0:
        raise NoiseError("the vcm line has no noise")
    if not 0 <= band_variance <= vcm_variance * (1 + 1e-9):
        raise NoiseError("the reference's term within its band exceeds the whole term")
    vcm = referred(vcm_variance)
    return {"own_pa": referred(own_variance), "vcm_pa": vcm,
            "white_pa": referred(own_variance + vcm_variance), "vcm_pa_per_nv": vcm / (density * 1e9),
            "vcm_band_pa_per_nv": referred(band_variance) / (density * 1e9)}


def allan_floor(k):
    """Flat Allan deviation of a current whose power density is k / f"""
    return math.sqrt(2 * math.log(2) * k)


def run_ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"error|aborted|singular|too small", log, re.I):
        raise NoiseError(f"ngspice failed in {folder / name}.log")
    if "Using SPARSE" not in log or "KLU" in log:
        raise NoiseError(f"{name}: the .noise runs must use the Sparse solver, not KLU")
    temperatures = set(re.findall(r"Doing analysis at TEMP = ([-0-9.e+]+)", log))
    if len(temperatures) != 1:
        raise NoiseError(f"{name}: no single analysis temperature in the log")
    return log, float(temperatures.pop())


def deck_text(path, header, netlist, extra, control):
    text = path.read_text().replace(".include benches/", f".include {ROOT}/benches/")
    title, body = text.split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body, *extra, control, ".end", ""])


def check_kit(folder, header, netlist):
    """rppd and closed hv switches must show 4kTR within 10 % in power"""
    sources = {"resistor": ("res", "ires"), "wide switch": ("wide", "iwide"), "narrow switch": ("narrow", "inarrow")}
    control = [".control", "set num_threads=1"]
    for plot, (node, source) in enumerate(sources.values()):
        control += [f"noise v({node}) {source} dec 1 1k 10k", f"setplot noise{2 * plot + 1}",
                    "let output = onoise_spectrum[0]", "let referred = inoise_spectrum[0]",
                    f"echo {node} $&output $&referred"]
    control.append(".endc")
    deck = deck_text(ROOT / "model" / "noise_check.sp", header, netlist, [], "\n".join(control))
    log, celsius = run_ngspice(folder, "check", deck)
    ratios = {}
    for label, (node, _) in sources.items():
        found = re.search(rf"^{node} (\S+) (\S+)$", log, re.M)
        if not found:
            raise NoiseError(f"check: no density for the {label}")
        output, referred = float(found.group(1)), float(found.group(2))
        if not (math.isfinite(output) and math.isfinite(referred) and output > 0 and referred > 0):
            raise NoiseError(f"check: the {label} has no positive, finite noise")
        resistance = output / referred
        ratios[label] = output ** 2 / (4 * BOLTZMANN * (celsius + 273.15) * resistance)
        if abs(ratios[label] - 1) > 0.1:
            raise NoiseError(f"check: the {label} makes {ratios[label]:.3f} of 4kTR")
    return ratios


def estimate(folder, header, netlist):
    """Noise figures at the corner that header and netlist were made for.

    The decks go into folder/noise/ and the integrate spectrum into folder/noise_spectrum.csv.
    Returns the figures that the bench prints, by name without the bench's prefix, and raises
    NoiseError when a run or a check fails.
    """
    folder, header, netlist = Path(folder), Path(header).resolve(), Path(netlist).resolve()
    work = folder / "noise"
    work.mkdir(parents=True, exist_ok=True)
    write_spiceinit(work)
    netlist_text = netlist.read_text()
    core = core_groups(netlist_text)
    order = phase_order(PHASES)
    ratios = check_kit(work, header, netlist)

    # one ngspice run, every configuration in turn
    control = [".control", "set num_threads=1", "set filetype=binary", "op",
               "let logic = v(vdd_logic)", 'set logic_level = "$&logic"']
    for plot, (run, (configuration, output)) in enumerate(RUNS.items()):
        control.append(f"* {run}")
        for source, state in zip(SOURCES, CONFIGURATIONS[configuration]):
            control.append(f"alter {source} dc = {'$logic_level' if state else 0}")
        control += [f"noise {output} vi {SWEEP} 1", f"setplot noise{2 * plot + 1}", f"write {run}.raw"]
        (work / f"{run}.raw").unlink(missing_ok=True)
    control.append(".endc")
    # cp again after the fixture's own default, which would otherwise override the header's
    extra = [f".param cp={C_ELECTRODE} cin={C_INPUT} cf={CF} cfd={CF_DUMMY} cdum={C_DUMMY}"]
    deck = deck_text(ROOT / "model" / "noise.sp", header, netlist, extra, "\n".join(control))
    _, celsius = run_ngspice(work, "noise", deck.replace("$DUMIN", island_node(netlist_text)))
    kt = BOLTZMANN * (celsius + 273.15)

    # densities by group
    frequency = None
    spectra = {}
    input_densities = {}
    for run, (configuration, _) in RUNS.items():
        path = work / f"{run}.raw"
        if not path.exists():
            raise NoiseError(f"{run}: ngspice wrote no densities")
        vectors = read_raw(path)
        if frequency is None:
            frequency = vectors["frequency"]
        elif vectors["frequency"] != frequency:
            raise NoiseError(f"{run}: the frequency grid differs")
        powers, total = device_powers(vectors, run)
        if "inoise_spectrum" not in vectors:
            raise NoiseError(f"{run}: ngspice wrote no input-referred density")
        input_densities[run] = vectors["inoise_spectrum"]
        closed = set().union(*(names for names, state in zip(CLOSED, CONFIGURATIONS[configuration]) if state))
        for device, power in powers.items():
            if group_of(device, core) in closed and not all(value > 0 for value in power):
                raise NoiseError(f"{run}: closed switch {device} has no positive noise")
        spectra[run] = (powers, total)
        path.unlink()
    if abs(frequency[0] / BAND[0] - 1) > 1e-9 or frequency[-1] < 10 * BAND[1]:
        raise NoiseError("the sweep does not cover the band and the decades above it")

    # the closed switches reset the dummy island to about kT/C
    for run in ("settle_island", "reset_island"):
        island = pair_variance(frequency, spectra[run][1], None, 0.0, *BAND)
        ratio = island / (kt / (CF_DUMMY + C_DUMMY))
        if not 0.5 < ratio < 2:
            raise NoiseError(f"{run}: the island holds {ratio:.2f} of kT/C after its reset")

    # variance of the sample by pair and group, in volts squared at int
    variance = {}
    beyond = 0.0
    below_khz = 0.0
    vcm_bands = [0.0, 0.0, 0.0]
    for pair, (_, late, early, lag) in enumerate(PAIRS):
        early_powers = spectra[early[0]][0] if early else {}
        for device, power in spectra[late[0]][0].items():
            group = group_of(device, core)
            if group == "electrode":
                continue
            late_power = [value * late[1] ** 2 for value in power]
            early_power = [value * early[1] ** 2 for value in early_powers[device]] if early else None
            key = (pair, group)
            variance[key] = variance.get(key, 0.0) + pair_variance(frequency, late_power, early_power, lag, *BAND)
            beyond += pair_variance(frequency, late_power, early_power, lag, BAND[1], math.inf)
            below_khz += pair_variance(frequency, late_power, early_power, lag, BAND[0], 1e3)
            if group == "vcm_line":
                edges = (BAND[0], *REFERENCE_BAND, BAND[1])
                for band in range(3):
                    vcm_bands[band] += pair_variance(frequency, late_power, early_power, lag,
                                                     edges[band], edges[band + 1])
    white = sum(variance.values())
    if not white > 0 or beyond / white > 0.2:
        raise NoiseError(f"the decades above {BAND[1]:g} Hz would add {beyond / white:.0%} to the noise power")

    current = referred

    def term_variance(term, pair=None):
        return sum(value for (index, group), value in variance.items()
                   if group in TERMS[term] and pair in (None, index))

    # the reference's term apart from MUNA's own
    line_powers, _ = spectra["hold_vcm"]
    lines_found = [device for device in line_powers if group_of(device, core) == "vcm_line"]
    if len(lines_found) != 1:
        raise NoiseError(f"hold_vcm: {len(lines_found)} vcm lines for one")
    density, line_ratio = line_density(frequency, line_powers[lines_found[0]], kt)
    reference = reference_figures(white - term_variance("vcm"), term_variance("vcm"), vcm_bands[1], density)

    figures = {"white_pa": reference["white_pa"]}
    for term in TERMS:
        figures[f"{term}_pa"] = current(term_variance(term))
    figures.update(own_pa=reference["own_pa"], vcm_pa_per_nv=reference["vcm_pa_per_nv"],
                   vcm_band_pa_per_nv=reference["vcm_band_pa_per_nv"], vcm_line_nv=density * 1e9,
                   vcm_line_ratio=line_ratio)

    # flicker left by auto-zero: the input node's wander across the electrode's resistance
    powers, _ = spectra["integrate_in"]
    wander = [sum(power[index] for device, power in powers.items() if group_of(device, core) != "electrode")
              for index in range(len(frequency))]
    density, slope = flicker(frequency, wander)
    k = (density / R_ELECTRODE) ** 2
    figures.update(en_1hz_uv=density * 1e6, flicker_slope=slope, flicker_k=k,
                   flicker_floor_fa=allan_floor(k) * 1e15)
    figures.update(resistor_ratio=ratios["resistor"], switch_ratio=min(ratios["wide switch"],
                                                                       ratios["narrow switch"]))

    # spectrum of the integrate configuration for the datasheet, the electrode's own noise left out
    out_powers, out_total = spectra["integrate_int"]
    rows = ["frequency_hz,int_v_per_rthz,input_v_per_rthz,in_a_per_rthz"]
    for index, value in enumerate(frequency):
        at_int = sum(power[index] for device, power in out_powers.items()
                     if group_of(device, core) != "electrode")
        at_in = input_current(at_int, out_total[index], input_densities["integrate_int"][index])
        rows.append(f"{value:.6g},{math.sqrt(at_int):.6g},{math.sqrt(wander[index]):.6g},{at_in:.6g}")
    (folder / "noise_spectrum.csv").write_text("\n".join(rows) + "\n")

    # terms by pair, beside their first-order expectations
    expected = {
        "ota": current(2 * 2 * kt * (C_INPUT + CF) / (CF * C_LOAD)),
        "cp": current(kt * C_INPUT / CF ** 2),
        "dummy": current(2 * kt / (CF_DUMMY + C_DUMMY) * (C_INPUT / CF) ** 2),
    }
    lines = [f"Noise per sample, an estimate from .noise at {celsius:g} C over {BAND[0]:g} Hz to {BAND[1]:g} Hz,",
             "in pA rms referred to the input through 1 pF and 50 us",
             "  " + " ".join(f"{term:>7}" for term in TERMS) + "    all  frozen level"]
    for pair, (label, *_) in enumerate(PAIRS):
        parts = [current(term_variance(term, pair)) for term in TERMS]
        total = current(sum(value for (index, _), value in variance.items() if index == pair))
        lines.append("  " + " ".join(f"{part:7.3f}" for part in parts) + f" {total:6.3f}  {label}")
    lines.append("  " + " ".join(f"{figures[term + '_pa']:7.3f}" for term in TERMS) + f" {current(white):6.3f}  all")
    for term, value in expected.items():
        lines.append(f"  {term}: first-order expectation {value:.3f} pA")
    lines.append(f"  own terms (all but vcm): {figures['own_pa']:.3f} pA, vcm line: {figures['vcm_pa']:.3f} pA "
                 f"at {figures['vcm_line_nv']:.3f} nV/sqrt(Hz) ({figures['vcm_line_ratio']:.3f} of 4kTR at {R_VCM:g} Ohm)")
    lines.append(f"  reference against the solution: {figures['vcm_pa_per_nv']:.4f} pA per nV/sqrt(Hz) white to "
                 f"{BAND[1]:g} Hz, {figures['vcm_band_pa_per_nv']:.4f} pA from {REFERENCE_BAND[0]:g} to "
                 f"{REFERENCE_BAND[1]:g} Hz alone")
    vcm_total = sum(vcm_bands) or 1.0
    lines.append(f"  vcm term's power below {REFERENCE_BAND[0]:g} Hz, to {REFERENCE_BAND[1]:g} Hz, above: "
                 + ", ".join(f"{part / vcm_total:.1%}" for part in vcm_bands))
    lines.append("  switch openings from the controller's phase table: "
                 + ", ".join(f"{name.replace('_', ' ')} at {edge_name(order[name])}" for name in
                             ("settle_island", "settle_loop", "settle_input", "reset_island", "reset_cf",
                              "dummy_node", "auto_zero", "integrate_input")))
    lines.append(f"  below 1 kHz: {below_khz / white:.2%} of the noise power")
    lines.append(f"  above {BAND[1]:g} Hz, up to {frequency[-1]:g} Hz: {beyond / white:.2%} more noise power")
    (work / "terms.txt").write_text("\n".join(lines) + "\n")
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = estimate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except NoiseError as error:
        sys.exit(f"noise: {error}")
    print((folder / "noise" / "terms.txt").read_text())
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
