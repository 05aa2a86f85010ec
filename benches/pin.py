"""Leakage of the electrode pin, with the merged primary protection and with the kit's pad cell, and a zap"""
import math
import re
import sys

from command import pdk_root, run_ngspice, signoff_paths, write_spiceinit

PORTS = {"vdd": "vdd", "vss": "0", "in": "in", "vpark": "vpark", "pd": "pd", "grd": "xpin.grd"}
PRIMARY = ("xclampn", "xoffn", "xclampp", "xoffp", "xdiodevss", "xdiodevdd")
# terminal that carries the sense source, and the far side of the junction that it reports
# (the isolated well reports its isolation's junction to the substrate)
SENSED = {"dantenna": (0, 1), "dpantenna": (0, 1), "isolbox": (2, 1), "rppd": (0, 1)}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
STEP = 0.01
HOLD_CURRENT = 10e-9
SUPPLY_LIMIT = 1e-6

# zap: -1.33 A into the pad for 10 ns (2 kV HBM through 1.5 kOhm), read at the end of the top
ZAP_CURRENT = -1.33
ZAP_START = 1e-9
ZAP_EDGE = 1e-9
ZAP_WIDTH = 10e-9
ZAP_READ = ZAP_START + ZAP_EDGE + ZAP_WIDTH - 0.5e-9
ZAP_BALANCE = 0.01
RAILS = ("vss", "vdd", "vpark")
# the core's isolated wells, from muna_channel, whose extraction has no isolbox
CORE_WELLS = ["xisos1 grd grd 0 isolbox w=11.5u l=5.76u", "xisos1d grd grd 0 isolbox w=11.5u l=5.76u"]


def pin_lines(netlist):
    found = re.search(r"^\.subckt\s+muna_pin\s+([^\n]*)\n(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not found:
        sys.exit("pin: no muna_pin in the netlist")
    if found.group(1).split() != list(PORTS):
        sys.exit(f"pin: muna_pin has ports {found.group(1)}, expected {' '.join(PORTS)}")
    return [line for line in re.sub(r"\n\+", " ", found.group(2)).splitlines() if line.strip()]


def full_form(lines):
    """The block with the merged primary replaced by the kit's analog pad cell on grd"""
    kept = [line for line in lines if line.split()[0].lower() not in PRIMARY]
    if len(lines) - len(kept) != len(PRIMARY):
        sys.exit(f"pin: expected each of {', '.join(PRIMARY)} once in muna_pin")
    return kept + ["xio vss vdd vss vdd grd grdres sg13g2_IOPadAnalog"]


def sensed(lines):
    """A 0 V source on one terminal of every diode and of the feed, to read their currents"""
    out = []
    senses = {}
    for line in lines:
        words = line.split()
        name = words[0].lower()
        model = next((word.lower() for word in words[1:] if word.lower() in SENSED), None)
        if model and (model != "rppd" or name == "xrfeed"):
            first, second = SENSED[model]
            senses[name] = (model, [words[1 + first], words[1 + second]])
            out.append(f"vsense_{name} {words[1 + first]} sense_{name} 0")
            words[1 + first] = f"sense_{name}"
        out.append(" ".join(words))
    if "xrfeed" not in senses:
        sys.exit("pin: muna_pin has no feed XRFEED")
    return out, senses


def voltage(net):
    top = PORTS.get(net, f"xpin.{net}")
    return "0" if top == "0" else f"v({top})"


def probes(senses, label):
    control = []
    for name, (_, nets) in senses.items():
        control += [f"let {name}_i_{label} = i(v.xpin.vsense_{name})",
                    f"let {name}_v_{label} = {voltage(nets[0])} - {voltage(nets[1])}",
                    f"print {name}_i_{label} {name}_v_{label}"]
    return control, [f"{name}_{kind}_{label}" for name in senses for kind in ("i", "v")]


def junctions(lines):
    devices = [(line.split()[0].lower(), model) for line in lines for model in MOS if model in line.split()]
    names = [f"{device}_{term}" for device, _ in devices for term in ("as", "ad", "ps", "pd")]
    control = [f"let {device}_{term} = @n.xpin.{device}.n{model}[{term}]"
               for device, model in devices for term in ("as", "ad", "ps", "pd")]
    return control + ["print " + " ".join(names)], [device for device, _ in devices], names


def leakage(senses):
    """In at vpark for grd's operating point, then 10 mV above and below it"""
    control = ["op", "let guard = v(xpin.grd)", "let offset = v(xpin.grd) - v(vpark)",
               "let feed = i(v.xpin.vsense_xrfeed)", "let supply = -i(vdd)", "print guard offset feed supply"]
    names = ["guard", "offset", "feed", "supply"]

    # a let vector lives in its own plot, so the targets go to variables before the next op
    for label, sign in (("above", "+"), ("below", "-")):
        control += [f"let target = guard {sign} {STEP}", f'set {label} = "$&target"']
    for label in ("above", "below"):
        control += [f"alter vin dc = ${label}", "op", f"let in_{label} = -i(vin)", f"print in_{label}"]
        lines, probed = probes(senses, label)
        control += lines
        names += [f"in_{label}", *probed]
    return control, names


def deck(title, files, body, stimulus, control, kit_io=False):
    io = [f".include {pdk_root()}/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi", ".global sub!",
          "vsub sub! 0 0"]
    return "\n".join([
        title,
        *(f".include {name}" for name in files),

        # the kit's I/O cells tie resistor bodies to sub!, which nothing else drives
        *(io if kit_io else []),
        ".subckt muna_pin_bench vdd vss in vpark pd",
        *body,
        ".ends muna_pin_bench",
        "vdd vdd 0 {vdd}",
        "vpark vpark 0 {vdd/2}",
        *stimulus,
        "xpin vdd 0 in vpark pd muna_pin_bench",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


def check_supply(values, form):
    if abs(values["supply"]) > SUPPLY_LIMIT:
        sys.exit(f"pin: vdd gives {values['supply'] * 1e6:.4g} uA in the {form} operating point, "
                 "which no true operating point of the pin draws")


def print_probes(title, senses, values, label):
    print(f"\n{title}")
    print("| device | model | from | to | voltage (mV) | current in at from (pA) |")
    print("|---|---|---|---|---|---|")
    for name, (model, nets) in senses.items():
        volts = values[f"{name}_v_{label}"] * 1e3
        amps = values[f"{name}_i_{label}"] * 1e12
        print(f"| {name} | {model} | {nets[0]} | {nets[1]} | {volts:.4f} | {amps:.4g} |")


def figures(merged, full, hold):
    """The bench's figures from the operating points of the merged and full forms and the hold"""
    if full["feed"] == 0:
        sys.exit("pin: the full form's feed carries no current")
    values = {
        "leak_pa": max(merged["in_above"], merged["in_below"], key=abs) * 1e12,
        "primary_na": merged["feed"] * 1e9,
        "primary_full_na": full["feed"] * 1e9,
        "agreement_pct": 100 * abs(merged["feed"] - full["feed"]) / abs(full["feed"]),
        "hold_mv": abs(hold["hold"]) * 1e3,
        "guard_uv": merged["offset"] * 1e6,
    }
    for name, value in values.items():
        if not math.isfinite(value):
            sys.exit(f"pin: {name} is {value}")
    return values


def nodes_of(words):
    """Node words of an instance line, before its model name"""
    words = [word for word in words if "=" not in word]
    return words[1:-1]


def zap_senses(lines):
    """A 0 V source on every terminal on in, and on the rail terminals of every device on grd alone"""
    out = []
    senses = {}
    for line in lines:
        words = line.split("$")[0].split()
        name = words[0].lower()
        nodes = nodes_of(words)
        if "in" in nodes:
            side = ("in",)
        elif "grd" in nodes:
            side = RAILS
        else:
            out.append(" ".join(words))
            continue
        for index, node in enumerate(nodes):
            if node in side:
                probe = f"{name}_{index}"
                senses[probe] = ("in" if side == ("in",) else "rail", name, node)
                out.append(f"vzap_{probe} {node} zap_{probe} 0")
                words[1 + index] = f"zap_{probe}"
        out.append(" ".join(words))
    return out, senses


def core_instance(netlist):
    """muna_core on the pin's in (through a sense source) and grd, in its integrate phase"""
    found = re.search(r"^\.subckt\s+muna_core\s+([^\n]*)", netlist, re.M | re.I)
    if not found:
        sys.exit("pin: no muna_core in the netlist")
    ports = found.group(1).split()
    levels = {"vdd": "vdd", "vss": "0", "in": "core_in", "grd": "grd", "vcm": "vpark", "phi1_h": "vdd",
              "phi1d_h": "vdd", "rst_h": "0", "rstd_h": "0", "phi2_h": "0", "vbp": "vdd", "vcp": "vdd", "vcn": "0", "vbn": "0"}
    floating = [port for port in ports if port not in levels]
    if set(floating) != {"sum", "dum", "int", "azo", "tail"}:
        sys.exit(f"pin: muna_core has ports {' '.join(ports)}")
    # 1 GOhm from each node that the switches leave open gives the operating point a path
    return ["vzap_core in core_in 0",
            "xcore " + " ".join(levels.get(port, f"core_{port}") for port in ports) + " muna_core",
            *(f"rzap_{port} core_{port} vpark 1g" for port in floating)]


def zap_figures(values, senses):
    """Shares of the pad current at the read time, in percent, and the two node voltages"""
    pad = values["pad"]
    if not math.isfinite(pad) or abs(pad) < 0.5 * abs(ZAP_CURRENT):
        sys.exit(f"pin: the zap current into the pad read {pad} A")
    groups = {"in_diode": ("xdinn", "xdinp"), "pad_cap": ("xcpad",), "park": ("xparka",), "switch": ("core",),
              "vss_diode": ("xdiodevss",), "vdd_diode": ("xdiodevdd",), "clamp": ("xclampn", "xclampp"),
              "well": ("xiso", "xisopark", "xisos1", "xisos1d"), "feed": ("xrfeed",)}
    into_in = sum(values[probe] for probe, (side, _, _) in senses.items() if side == "in")
    if abs(into_in - pad) > ZAP_BALANCE * abs(pad):
        sys.exit(f"pin: the currents from in add up to {into_in} A against {pad} A into the pad")
    figures = {"zap_in_v": values["v_in"], "zap_grd_v": values["v_grd"]}
    for group, names in groups.items():
        probes = [probe for probe, (_, name, _) in senses.items() if name in names]
        if not probes:
            sys.exit(f"pin: no device of {', '.join(names)} to read in the zap")
        # on the rails the current leaves through the device, so its sign is turned
        total = sum(values[probe] * (1 if senses[probe][0] == "in" else -1) for probe in probes)
        figures[f"zap_{group}_pct"] = 100 * total / pad
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"pin: {name} is {value}")
    return figures


def zap(folder, files, lines, netlist):
    block, senses = zap_senses(lines + CORE_WELLS)
    senses["core"] = ("in", "core", "in")
    pulse = (f"izap 0 pad PWL(0 0 {ZAP_START} 0 {ZAP_START + ZAP_EDGE} {ZAP_CURRENT} "
             f"{ZAP_START + ZAP_EDGE + ZAP_WIDTH} {ZAP_CURRENT} {ZAP_START + 2 * ZAP_EDGE + ZAP_WIDTH} 0)")
    names = ["pad", "v_in", "v_grd", *senses]
    control = [f"tran 10p {ZAP_START + 2 * ZAP_EDGE + ZAP_WIDTH + 2e-9}",
               f"meas tran pad find i(vzap_pad) at={ZAP_READ}",
               f"meas tran v_in find v(in) at={ZAP_READ}",
               f"meas tran v_grd find v(grd) at={ZAP_READ}"]
    control += [f"meas tran {probe} find i(v.xpin.vzap_{probe}) at={ZAP_READ}" for probe in senses if probe != "core"]
    control += [f"meas tran core find i(vzap_core) at={ZAP_READ}"]
    text = "\n".join([
        "* MUNA pin under a negative zap, supplies at their levels",
        *(f".include {name}" for name in files),
        ".subckt muna_pin_zap vdd vss in vpark pd grd",
        *block,
        ".ends muna_pin_zap",
        "vdd vdd 0 {vdd}",
        "vpark vpark 0 {vdd/2}",
        "vpd pd 0 0",
        "vzap_pad pad in 0",
        pulse,
        # the tester's 1.5 kOhm, returned to vpark so that it draws nothing at rest
        "rzap pad vpark 1.5k",
        "xpin vdd 0 in vpark pd grd muna_pin_zap",
        *core_instance(netlist),
        ".options method=gear reltol=1e-3",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])
    return zap_figures(run_ngspice(folder, "pin_zap", text, names), senses), senses


def main():
    folder, header, netlist = signoff_paths()
    write_spiceinit(folder)
    lines = pin_lines(netlist.read_text())
    files = (header, netlist)

    # running, in 10 mV from grd, merged and full
    results = {}
    for form, body in (("merged", lines), ("full", full_form(lines))):
        block, senses = sensed(body)
        control, names = leakage(senses)
        if form == "merged":
            extra, devices, junction_names = junctions(body)
            control += extra
            names += junction_names
        text = deck(f"* MUNA pin leakage, {form} primary", files, block, ["vpd pd 0 0", "vin in 0 {vdd/2}"],
                    control, kit_io=form == "full")
        results[form] = (senses, run_ngspice(folder, f"pin_{form}", text, names))
        check_supply(results[form][1], form)

    # power-down, 10 nA into in
    block, senses = sensed(lines)
    control, names = probes(senses, "hold")
    control = ["op", "let hold = v(in) - v(vpark)", "let supply = -i(vdd)", "print hold supply", *control]
    text = deck("* MUNA pin hold in power-down", files, block, ["vpd pd 0 {vdd}", f"iin 0 in {HOLD_CURRENT}"],
                control)
    hold = run_ngspice(folder, "pin_hold", text, ["hold", "supply", *names])
    check_supply(hold, "power-down")

    # A negative zap, in its forward-biased paths only: the junction models conduct forward, and no
    # model here holds breakdown or snapback, so the clamps count by their drain junctions alone.
    # The kit fits its antenna diodes and isolbox in reverse bias, with a series resistance of
    # 220 kOhm um2 and a knee at 0.14 uA, so their forward share at an ampere is far too small and
    # in goes hundreds of volts down. The shares compare paths in these models, not in silicon.
    zapped, zap_probes = zap(folder, files, lines, netlist.read_text())

    merged = results["merged"][1]
    full = results["full"][1]
    for name, value in {**figures(merged, full, hold), **zapped}.items():
        print(f"{name} = {value:.6g}")

    # operating points
    for form in ("merged", "full"):
        values = results[form][1]
        print(f"\n{form}: grd at {values['guard']:.6f} V, feed {values['feed'] * 1e9:.4g} nA, "
              f"into in {values['in_above'] * 1e12:.4g} pA at +10 mV and {values['in_below'] * 1e12:.4g} pA at -10 mV")
    for label in ("above", "below"):
        print_probes(f"merged, in 10 mV {label} grd", results["merged"][0], merged, label)
    print_probes("merged, power-down with 10 nA into in", senses, hold, "hold")
    print("\njunctions of the hv devices in the operating point (um2 and um)")
    print("| device | as | ad | ps | pd |")
    print("|---|---|---|---|---|")
    for device in devices:
        row = [merged[f"{device}_{term}"] * scale for term, scale in (("as", 1e12), ("ad", 1e12), ("ps", 1e6), ("pd", 1e6))]
        print(f"| {device} | " + " | ".join(f"{value:.4g}" for value in row) + " |")


if __name__ == "__main__":
    main()
