# rutile_lna model bench

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rutile import measure, model
from rutile.model import GROUND, ModelError
from rutile.post import COMPLEX, REAL

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit"
TRIM_CODE = ROOT / "benches" / "trim_code.sp"
TOP = "rutile_lna"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim", "isolbox")
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                           r"Timestep too small|no such command|Unable to open|Unable to find definition", re.M)

# signal nodes of the model; every other net of the LNA is an AC ground
NODES = ["port", "rfin", "x", "xmatch.gp", "xcancel.g2", "xcancel.c2", "lnaout", "xcancel.g3", "xcancel.g4",
         "xsplit.g5", "spn", "spp", "xout.gp", "xout.gn", "outp", "outn"]
JOINED = {"rfin_cs": "rfin"}
OUTPUT = ("outp", "outn")

# devices and passive groups of each stage, by instance in the circuit files
STAGES = {
    "match": ("lna_match", ["XM1N", "XM1P"], {"RF": ["XRF"], "C1": ["XC1"], "RB1": ["XRB1"]}),
    "cancel": ("lna_cancel", ["XM2", "XMC", "XM3", "XM4"],
               {"C2": ["XC2A", "XC2B", "XC2C", "XC2D"], "RB2": ["XRB2"], "C3": ["XC3"], "RB3": ["XRB3"],
                "RB4": ["XRB4"], "C4": ["XC4"], "ISO": ["XISO"]}),
    "split": ("lna_split", ["XM5"],
              {"C5": ["XC5"], "RB5": ["XRB5"], "ISO5": ["XISO5"],
               "RD": ["XRD1", "XRD2", "XRD3", "XRD4"], "RS": ["XRS1", "XRS2", "XRS3", "XRS4"],
               "TRIM": ["XCT0", "XMT0", "XCT1A", "XCT1B", "XMT1", "XCT2A", "XCT2B", "XCT2C", "XCT2D", "XMT2"]}),
    "follow": ("lna_out", ["XMFP", "XMFN", "XMSP", "XMSN"],
               {"C6": ["XC6"], "RBP": ["XRBP"], "C7": ["XC7"], "RBN": ["XRBN"]}),
}

# the bench around the LNA, as in every transistor bench
SOURCE_OHMS = 50.0
BLOCK_FARADS = 1e-9
PAD_FARADS = 300e-15
LOAD_FARADS = 250e-15
IREF_AMPS = 100e-6

# sweep about each operating point
GATE_STEP, GATE_POINTS = 0.01, 5
DRAIN_STEP, DRAIN_POINTS = 0.02, 5
FREQ = measure.MID_BAND_HZ
OMEGA = 2 * np.pi * FREQ
SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a number")
    return float(match.group(1)) * SPICE_SUFFIX.get(match.group(2), 1.0)


# read the circuit files

def read_subcircuit(name):
    """Ports and instances {NAME: (nets, model, parameters)} of one block."""
    ports, instances = None, {}
    for line in (CIRCUIT / f"{name}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "xX":
            position = next((index for index, word in enumerate(words) if index > 0 and "=" not in word
                             and (word in MODELS or word.startswith("lna_"))), None)
            if position is None:
                raise ModelError(f"{name}: no model on the line of {words[0]}")
            instances[words[0].upper()] = (words[1:position], words[position], " ".join(words[position + 1:]))
    if ports is None:
        raise ModelError(f"{name}: no .subckt line")
    return ports, instances


def hierarchy():
    """Each block's local net names mapped to the LNA's nets, joined nets merged."""
    _, top = read_subcircuit(TOP)
    mapping = {}
    for instance, (nets, block, _) in top.items():
        ports, _ = read_subcircuit(block)
        local = {port: JOINED.get(net, net) for port, net in zip(ports, nets)}
        mapping[block] = (instance.lower(), local)
    return mapping


def top_net(mapping, block, net):
    instance, local = mapping[block]
    return local.get(net, f"{instance}.{net}")


def trim_levels():
    """Trim pins at vdd or vss, from the bench's trim code."""
    levels = {}
    for line in TRIM_CODE.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("vtrim"):
            levels[words[1]] = words[2]
    if len(levels) != 3:
        raise ModelError(f"{TRIM_CODE.name}: expected three trim pins")
    return levels


def read_layout_capacitors(netlist, extracted):
    """Wiring capacitance between model nodes (and to AC ground) from an extracted netlist, in farads."""
    if not extracted:
        return {}
    flat = {node.replace(".", "_"): node for node in NODES}
    quiet = {"vdd", "vss", "iref", "vbp1", "vb2", "vb3", "vb4", "vb5", "vbo", "vbc", "trim0", "trim1", "trim2", "pd", "pdb"}
    capacitors, inside = {}, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", TOP]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and len(words) == 4 and words[0][0] in "cC":
            ends = []
            for net in words[1:3]:
                net = JOINED.get(net, net)
                if net in flat:
                    ends.append(flat[net])
                elif net in quiet or net.startswith("xbias_"):
                    ends.append(GROUND)
                else:
                    ends.append(None)
            if None in ends or ends[0] == ends[1]:
                continue
            key = tuple(sorted(ends))
            capacitors[key] = capacitors.get(key, 0.0) + spice_number(words[3])
    return capacitors


# describe what the decks place

def devices_and_groups(mapping):
    devices, groups = [], []
    for stage, (block, transistors, passives) in STAGES.items():
        _, instances = read_subcircuit(block)
        for instance in transistors:
            nets, kind, parameters = instances[instance]
            drain, gate, source, body = (top_net(mapping, block, net) for net in nets)
            devices.append({"name": instance[1:], "stage": stage, "kind": kind, "parameters": parameters,
                            "drain": drain, "gate": gate, "source": source, "body": body})
        for group, members in passives.items():
            lines = [(member, *instances[member]) for member in members]
            nets = {top_net(mapping, block, net) for _, terminals, _, _ in lines for net in terminals}
            ends = sorted((net for net in nets if net in NODES), key=NODES.index)
            if not 1 <= len(ends) <= 2:
                raise ModelError(f"{group} touches {len(ends)} signal nodes")
            groups.append({"name": group, "stage": stage, "block": block, "lines": lines, "ends": ends})
    return devices, groups


def node_of(net):
    return net if net in NODES else GROUND


def deck_net(net, extracted):
    """The bench's name for an LNA net."""
    if net == "vss":
        return "0"
    if net in ("rfin", "outp", "outn", "iref", "trim0", "trim1", "trim2", "pd", "vdd"):
        return net
    return "xdut." + (net.replace(".", "_") if extracted else net)


# write and run the decks

def bench_lines(title, includes, cell=TOP):
    """The title, includes and the bench around the LNA, as every transistor bench places it."""
    return [
        title,
        *[f".include {path}" for path in includes],
        f"xdut rfin rfin_cs outp outn iref trim0 trim1 trim2 pd vdd 0 {cell}",
        f"cpad rfin 0 {PAD_FARADS}",
        f".include {TRIM_CODE}",
        f"cloadp outp 0 {LOAD_FARADS}",
        f"cloadn outn 0 {LOAD_FARADS}",
        "vdd vdd 0 {vdd}",
        f"iref vdd iref {IREF_AMPS}",
        "vemf emf 0 dc 0 ac 1",
        f"rsrc emf port {SOURCE_OHMS} noisy=0",
        f"cblock port rfin {BLOCK_FARADS}",
        "vjoin rfin_cs rfin 0",
        "vpd pd 0 0",
    ]


def lna_deck(header, netlist, nets, extracted):
    names = {net: f"op_{index}" for index, net in enumerate(nets)}
    lines = [
        *bench_lines("rutile_lna model bench: operating point, gain and noise of the whole LNA", [header, netlist]),
        ".control",
        "op",
        *[f"let {name} = v({deck_net(net, extracted)})" for net, name in names.items() if net != "vss"],
        "print " + " ".join(name for net, name in names.items() if net != "vss"),
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        "let gain_re = real(v(outp) - v(outn))",
        "let gain_im = imag(v(outp) - v(outn))",
        "print gain_re gain_im",
        f"noise v(outp, outn) vemf lin 2 {FREQ:g} {FREQ * 1.02:g}",
        "setplot noise1",
        "let inoise_500 = inoise_spectrum[0]",
        "print inoise_500",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", names


def device_deck(header, mapping, devices, groups, voltage, trims):
    gate_span, drain_span = GATE_STEP * GATE_POINTS, DRAIN_STEP * DRAIN_POINTS
    lines = [
        "rutile_lna model bench: the signal devices at their operating points",
        f".include {header}",
        "* solve tightly, since third derivatives come from these currents",
        ".option reltol=1e-6",
        "vsweep_gate sweep_gate 0 0",
        "vsweep_drain sweep_drain 0 0",
    ]
    fixed = {}

    def fixed_node(net):
        if net == "vss":
            return "0"
        if net not in fixed:
            fixed[net] = f"fix{len(fixed)}"
            level = voltage(net) if net not in trims else (voltage("vdd") if trims[net] == "vdd" else 0.0)
            lines.append(f"vfix{len(fixed) - 1} {fixed[net]} 0 dc {level:.12g}")
        return fixed[net]

    # place each transistor twice: swept and gate-driven, drain-driven
    for device in devices:
        name = device["name"]
        vgs = voltage(device["gate"]) - voltage(device["source"])
        vds = voltage(device["drain"]) - voltage(device["source"])
        cell = f"{device['kind']} {device['parameters']}"
        lines += [
            f"* {name}",
            f"vga_{name} ga_{name} gxa_{name} dc {vgs:.12g} ac 1",
            f"ega_{name} gxa_{name} 0 sweep_gate 0 1",
            f"vda_{name} da_{name} dxa_{name} dc {vds:.12g}",
            f"eda_{name} dxa_{name} 0 sweep_drain 0 1",
            f"hna_{name} noise_{name} 0 vda_{name} 1",
            f"vgb_{name} gb_{name} 0 dc {vgs:.12g}",
            f"vdb_{name} db_{name} 0 dc {vds:.12g} ac 1",
        ]
        if device["body"] == device["source"]:
            lines += [f"xa_{name} da_{name} ga_{name} 0 0 {cell}", f"xb_{name} db_{name} gb_{name} 0 0 {cell}"]
        else:
            # A quiet gate and body: the body moves with the gate when the source moves.
            if node_of(device["gate"]) != GROUND or node_of(device["body"]) != GROUND:
                raise ModelError(f"{name}: a body apart from the source needs a quiet gate and body")
            offset = voltage(device["gate"]) - voltage(device["body"])
            lines += [
                f"eba_{name} bxa_{name} 0 ga_{name} 0 1",
                f"vba_{name} bxa_{name} ba_{name} dc {offset:.12g}",
                f"vbb_{name} bb_{name} 0 dc {vgs - offset:.12g}",
                f"xa_{name} da_{name} ga_{name} 0 ba_{name} {cell}",
                f"xb_{name} db_{name} gb_{name} 0 bb_{name} {cell}",
            ]

    # place each passive group, driven from its first signal node
    for group in groups:
        name, ends = group["name"], group["ends"]
        lines.append(f"* {name}")
        lines.append(f"vp_{name} p_{name} 0 dc {voltage(ends[0]):.12g} ac 1")
        for member, terminals, kind, parameters in group["lines"]:
            placed = []
            for net in terminals:
                net = top_net(mapping, group["block"], net)
                if net == ends[0]:
                    placed.append(f"p_{name}")
                elif net in NODES or net in ("vdd", "vss") or net.startswith(("vb", "trim")):
                    placed.append(fixed_node(net))
                else:
                    placed.append(f"{name}_{net.split('.')[-1]}")
            lines.append(f"{member}_{name} {' '.join(placed)} {kind} {parameters}")

    # sweep, then the admittances and the drain noise at 500 MHz
    currents = " ".join(f"i(vda_{device['name']})" for device in devices)
    admittances = []
    for device in devices:
        name = device["name"]
        admittances += [f"i(vga_{name})", f"i(vda_{name})", f"i(vgb_{name})", f"i(vdb_{name})"]
        if device["body"] != device["source"]:
            admittances += [f"i(vba_{name})", f"i(vbb_{name})"]
    admittances += [f"i(vp_{group['name']})" for group in groups]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vsweep_gate {-gate_span:g} {gate_span:g} {GATE_STEP:g} vsweep_drain {-drain_span:g} {drain_span:g} {DRAIN_STEP:g}",
        f"wrdata sweep.txt v(sweep_gate) v(sweep_drain) {currents}",
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        f"wrdata admittance.txt {' '.join(admittances)}",
    ]
    for number, device in enumerate(devices):
        name = device["name"]
        lines += [f"noise v(noise_{name}) vga_{name} lin 2 {FREQ:g} {FREQ * 1.02:g}",
                  f"setplot noise{2 * number + 1}",
                  f"wrdata noise_{name}.txt onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", admittances


def run_ngspice(folder, deck_name, text):
    deck = folder / deck_name
    deck.write_text(text)
    log(f"running {deck_name}")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = result.stdout + result.stderr
    (folder / deck_name.replace(".sp", ".log")).write_text(output)
    error = NGSPICE_ERROR.search(output)
    if result.returncode != 0 or error:
        reason = error.group(0).strip() if error else f"exit status {result.returncode}"
        raise ModelError(f"{deck_name} failed: {reason}")
    return output


def printed(output, names):
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"no value printed for {', '.join(missing)}")
    return values


# assemble the model from the measurements

def read_admittances(folder, devices, groups, admittances):
    names = [name.lower() for name in admittances]
    columns = model.read_vectors(folder / "admittance.txt", "frequency", [(name, COMPLEX) for name in names],
                                 minimum_rows=1)
    if abs(columns["frequency"][0] - FREQ) > 1e-6 * FREQ:
        raise ModelError("admittance.txt is not at 500 MHz")
    current = {name: columns[name.lower()][0] for name in admittances}
    capacitances = {}
    for device in devices:
        name = device["name"]
        gate_a, gate_b = -current[f"i(vga_{name})"], -current[f"i(vgb_{name})"]
        if device["body"] != device["source"]:
            gate_a, gate_b = gate_a - current[f"i(vba_{name})"], gate_b - current[f"i(vbb_{name})"]
        y = np.array([[gate_a, gate_b], [-current[f"i(vda_{name})"], -current[f"i(vdb_{name})"]]])
        capacitances[name] = y.imag / OMEGA
    passives = {group["name"]: -current[f"i(vp_{group['name']})"] for group in groups}
    return capacitances, passives


def read_drain_noise(folder, devices):
    densities = {}
    for device in devices:
        name = device["name"]
        columns = model.read_vectors(folder / f"noise_{name}.txt", "frequency", [("onoise_spectrum", REAL)])
        if abs(columns["frequency"][0] - FREQ) > 1e-6 * FREQ:
            raise ModelError(f"noise_{name}.txt does not start at 500 MHz")
        densities[name] = columns["onoise_spectrum"][0] ** 2
    return densities


def build_network(devices, groups, polynomials, capacitances, passives, noise, wiring, temperature):
    network = model.Network(list(NODES), OUTPUT)

    # place the source, the board DC block, the pad and the loads
    network.drive("port", SOURCE_OHMS)
    network.branch("block", "port", "rfin", capacitance=BLOCK_FARADS, stage="bench")
    network.branch("pad", "rfin", GROUND, capacitance=PAD_FARADS, stage="bench")
    for output in OUTPUT:
        network.branch(f"load_{output}", output, GROUND, capacitance=LOAD_FARADS, stage="bench")

    # add each stage's devices and passives
    for device in devices:
        name = device["name"]
        network.device(name, node_of(device["drain"]), node_of(device["gate"]), node_of(device["source"]),
                       polynomials[name], capacitances[name], noise[name], device["stage"])
    for group in groups:
        ends = group["ends"] + [GROUND]
        admittance = passives[group["name"]]
        network.branch(group["name"], ends[0], ends[1], admittance.real, admittance.imag / OMEGA,
                       group["stage"], temperature)

    # add the wiring of the drawn LNA
    for (a, b), farads in wiring.items():
        network.branch(f"wiring_{a}_{b}", a, b, capacitance=farads, stage="wiring")
    return network


def without_drain_terms(network):
    """A copy whose drain current depends on vds only linearly: a constant gds."""
    copy = model.Network(network.nodes, network.output, list(network.branches), [], network.source)
    for device in network.devices:
        terms = {key: (value if key[1] == 0 or key == (0, 1) else 0.0) for key, value in device.polynomial.a.items()}
        copy.device(device.name, device.drain, device.gate, device.source, model.Polynomial(terms),
                    device.capacitance, device.noise, device.stage)
    return copy


def figures_of(network, devices, transistor_gain_db, transistor_nf_db):
    figures = {}
    tones = measure.TWO_TONES_HZ
    fundamentals, products = model.intermodulation(network, tones)
    figures["iip3_dbm"] = model.iip3_dbm(fundamentals, products)
    figures["gain_db"] = measure.db20(model.gain(network, FREQ))
    figures["transistor_gain_db"] = transistor_gain_db
    figures["gain_error_db"] = abs(figures["gain_db"] - transistor_gain_db)
    contributions = model.noise_contributions(network, FREQ)
    figures["nf_db"] = model.noise_figure_db(contributions)
    figures["transistor_nf_db"] = transistor_nf_db
    figures["s11_db"] = measure.db20(model.s_parameters(network, FREQ)[0, 0])

    # break gain, noise and distortion down by stage
    figures["gain_x_db"] = model.stage_gain_db(network, FREQ, "x", "rfin")
    figures["gain_lnaout_db"] = model.stage_gain_db(network, FREQ, "lnaout", "rfin")
    figures["gain_split_db"] = model.stage_gain_db(network, FREQ, ("spn", "spp"), "lnaout")
    figures["gain_follow_db"] = model.stage_gain_db(network, FREQ, OUTPUT, ("spn", "spp"))
    total = sum(contributions.values())
    for stage in STAGES:
        members = [device["name"] for device in devices if device["stage"] == stage]
        figures[f"iip3_{stage}_dbm"] = model.iip3_dbm(*model.intermodulation(network, tones, members))
        shared = sum(value for name, value in contributions.items()
                     if any(item.name == name and item.stage == stage for item in network.devices + network.branches))
        figures[f"noise_{stage}_pct"] = 100.0 * shared / total
    figures["noise_source_pct"] = 100.0 * contributions["source"] / total
    figures["iip3_constant_gds_dbm"] = model.iip3_dbm(*model.intermodulation(without_drain_terms(network), tones))
    return figures, contributions


def report(folder, devices, polynomials, capacitances, noise, contributions):
    """Operating points, coefficients and noise of every device, for the design notes."""
    lines = ["device  id_ma  " + "  ".join(f"a{i}{j}" for i, j in model.TERMS) + "  cgs_ff  cgd_ff  cdd_ff  noise_a2_hz"]
    for device in devices:
        name = device["name"]
        a = polynomials[name].a
        c = capacitances[name] * 1e15
        lines.append(f"{name:5s} {a[(0, 0)] * 1e3:7.3f} " + " ".join(f"{a[key]:+.4g}" for key in model.TERMS)
                     + f"  {c[0, 0] + c[0, 1]:.1f} {-c[0, 1]:.1f} {c[1, 1]:.1f}  {noise[name]:.3g}")
    lines.append("noise contributions at 500 MHz (V^2/Hz at the output)")
    lines += [f"  {name:24s} {value:.3e}" for name, value in sorted(contributions.items(), key=lambda item: -item[1])]
    (folder / "model_report.txt").write_text("\n".join(lines) + "\n")


def needed_nets(mapping, devices, groups):
    """Nets whose DC level a placed device or passive needs, trim pins aside."""
    nets = {device[key] for device in devices for key in ("drain", "gate", "source", "body")}
    for group in groups:
        nets |= {top_net(mapping, group["block"], net) for _, terminals, _, _ in group["lines"] for net in terminals}
    return sorted(net for net in nets if (net in NODES or "." not in net) and not net.startswith("trim"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = model.kelvin(float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        log(f"{missing} is not set; run this through signoff")
        return 2

    try:
        mapping = hierarchy()
        devices, groups = devices_and_groups(mapping)
        extracted = "xcancel_c2" in Path(netlist).read_text()
        log(f"{len(devices)} transistors and {len(groups)} passive groups, "
            f"{'extracted' if extracted else 'schematic'} netlist")

        # find the operating point, the gain and the noise of the LNA
        nets = needed_nets(mapping, devices, groups)
        text, names = lna_deck(header, netlist, nets, extracted)
        output = run_ngspice(folder, "lna.sp", text)
        values = printed(output, [name for net, name in names.items() if net != "vss"]
                         + ["gain_re", "gain_im", "inoise_500"])
        levels = {net: (0.0 if net == "vss" else values[name]) for net, name in names.items()}
        transistor_gain_db = measure.db20(complex(values["gain_re"], values["gain_im"]))
        transistor_nf_db = float(measure.noise_figure_db(values["inoise_500"]))

        # sweep and measure each device at its operating point
        def voltage(net):
            if net not in levels:
                raise ModelError(f"no operating point for {net}")
            return levels[net]

        text, admittances = device_deck(header, mapping, devices, groups, voltage, trim_levels())
        run_ngspice(folder, "devices.sp", text)
        polynomials = model.read_sweep(folder / "sweep.txt", [device["name"] for device in devices])
        capacitances, passives = read_admittances(folder, devices, groups, admittances)
        noise = read_drain_noise(folder, devices)
        wiring = read_layout_capacitors(netlist, extracted)

        # evaluate the model
        network = build_network(devices, groups, polynomials, capacitances, passives, noise, wiring, temperature)
        with np.errstate(all="raise"):
            figures, contributions = figures_of(network, devices, transistor_gain_db, transistor_nf_db)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ModelError(f"{name} is not a finite number")
        report(folder, devices, polynomials, capacitances, noise, contributions)
    except (ModelError, OSError, subprocess.TimeoutExpired, FloatingPointError, np.linalg.LinAlgError) as error:
        log(f"failed: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
