# rutile_lna records made outside the sign-off

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAIN = "signoff/rutile_lna.toml"
CROSSINGS = "benches/crossings.toml"
LIMITS = ROOT / "signoff" / "rutile_lna.limits.toml"
LINE = re.compile(r"^(\w+) (\w+)(?: [^:]+)?: (.*)$")
ROW_LINE = re.compile(r"^row \w+, \w+: ")
MISSED_ROW = re.compile(r"^row \w+, missed: ", re.M)
GAIN_AIM_DB = 12.5
CROSSING_BENCHES = ["ac", "noise", "tran", "sparam", "startup", "loops", "sleep", "wake"]
CROSSING_FIGURES = [("ac", "gain_db"), ("ac", "s11_db"), ("noise", "nf_db"), ("ac", "imbalance_deg"),
                    ("tran", "gain_db"), ("sparam", "mu_min"), ("startup", "settle_us"),
                    ("loops", "overshoot_pct"), ("ac", "lnaout_v"), ("ac", "vds5_v"), ("ac", "idd_ma"),
                    ("sleep", "sleep_ua"), ("wake", "wake_us")]
POWER_DOWN_ROWS = ("sleep", "wake")
PACKAGE_DUT = ROOT / "benches" / "package_dut.sp"
PACKAGE_CORNERS = ["tt", "ss_hot_bcs"]
PACKAGE_FIGURES = [("ac", "gain_db", "Gain, least over 170 to 900 MHz", "{:.2f} dB", 1),
                   ("ac", "s11_db", "S11, greatest over 170 to 900 MHz", "{:.2f} dB", 1),
                   ("noise", "nf_db", "NF, greatest over 170 to 900 MHz", "{:.2f} dB", 1),
                   ("sparam", "mu_min", "Least mu, 10 MHz to 10 GHz", "{:.3f}", 1),
                   ("sparam", "mu_min_freq_hz", "Frequency of the least mu", "{:.3g} GHz", 1e9)]
LUMP_CORNER = "ss_hot_bcs"
SUPPLY_MHZ = (1, 4, 100, 500)
LUMP_FIGURES = [("ac", "gain_db", "Gain, least over 170 to 900 MHz", "dB"), ("ac", "gain_lband_db", "Gain at 1.5 GHz", "dB"),
                ("noise", "nf_db", "NF, greatest over 170 to 900 MHz", "dB"), ("model", "iip3_dbm", "IIP3 at 500 MHz (model)", "dBm")]
WIRING_LUMPS = "benches/wiring_lumps.toml"
WIRING_LUMP_FIGURES = [("ac", "gain_db", "Gain, least over 170 to 900 MHz", 0.15),
                       ("ac", "s11_db", "S11, greatest over 170 to 900 MHz", 0.3),
                       ("noise", "nf_db", "NF, greatest over 170 to 900 MHz", 0.15),
                       ("ac", "imbalance_db", "Output imbalance, greatest over 170 to 900 MHz", 0.05)]
SERIES_RUNS = ROOT / "build" / "signoff" / "rutile_lna.sim.series"
EXTRACTED = Path("build/extract/rutile_lna.spice")
LUMPED = Path("build/lumps/rutile_lna.spice")
DRAWN = Path("build/layout/rutile_lna.gds")
MOS_TERMINALS = ("drain", "gate", "source", "body")
PLURALS = {"body": "bodies"}
NET_LINE = re.compile(r"^\s+(vdd|vss)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s", re.M)
BONDWIRE = re.compile(r"^l(vdd|vss)\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)n\s*$", re.I | re.M)


SHORTENED = re.compile(r" and \d+ more$")

def simulate(config, bench, *options, missed_rows=False):
    """Figures of one bench at each corner of a configuration, as {corner: {name: value}}."""
    return simulate_benches(config, [bench], *options, missed_rows=missed_rows)[bench]


def simulate_benches(config, benches, *options, missed_rows=False):
    """Figures of several benches from one call, as {bench: {corner: {name: value}}}.
    missed_rows: accept the exit status of rows that the figures miss, and nothing else."""
    print(f"records: {' '.join(benches)} from {config} {' '.join(options)}", flush=True)
    result = subprocess.run(["signoff", "sim", config, *benches, "--samples", "0", *options], cwd=ROOT,
                            capture_output=True, text=True, timeout=3600)
    figures = {bench: {} for bench in benches}
    unread = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in figures:
            if not (ROW_LINE.match(line) or line.startswith("Not a sign-off")):
                unread.append(line)
            continue
        bench = match.group(1)
        values = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            value = SHORTENED.sub("", value)   # signoff ends a long list with "and N more", left unread
            try:
                values[name] = float(value)
            except ValueError:
                raise SystemExit(f"records: {bench} {match.group(2)} gave no figures: {match.group(3)}")
        figures[bench][match.group(2)] = values
    rows_only = missed_rows and not unread and MISSED_ROW.search(result.stdout)
    if (result.returncode != 0 and not rows_only) or not all(figures.values()):
        raise SystemExit(f"records: {' '.join(benches)} failed\n{result.stdout}{result.stderr}")
    return figures


def corners_of(config):
    """Corners of a configuration, or of the locked table that it includes."""
    table = tomllib.loads((ROOT / config).read_text())
    if "corner" not in table:
        table = tomllib.loads((ROOT / table["include"]).read_text())
    return [corner["name"] for corner in table["corner"]]


def table(header, rows):
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def write(path, title, preamble, body, first=()):
    text = "\n".join([*first, title, "=" * len(title), "", *preamble, "", *body])
    (ROOT / path).write_text(text)
    print(text)


def row_bounds():
    """Every-corner bounds of the locked rows and the project's power-down rows, by bench and figure."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    rows += [row for row in tomllib.loads((ROOT / MAIN).read_text())["spec"] if row["name"] in POWER_DOWN_ROWS]
    bounds = {}
    for row in rows:
        if not (row.get("stretch") or row.get("samples") or "corners" in row):
            bounds[tuple(row["figure"].split("."))] = (row.get("min"), row.get("max"))
    return bounds


def crossings():
    results = simulate_benches(CROSSINGS, CROSSING_BENCHES, "-j", "4")
    bounds = row_bounds()
    misses, rows, gains, sleeps = [], [], {}, {}
    for corner in corners_of(CROSSINGS):
        cells = [corner]
        for bench, figure in CROSSING_FIGURES:
            value = results[bench].get(corner, {}).get(figure)
            if value is None:
                misses.append(f"{corner} {bench}.{figure} missing")
                cells.append("missing")
                continue
            low, high = bounds.get((bench, figure), (None, None))
            failed = (low is not None and value < low) or (high is not None and value > high)
            if failed:
                misses.append(f"{corner} {bench}.{figure} {value:.4g}")
            cells.append(f"{value:.3g}" + (" miss" if failed else ""))
            if (bench, figure) == ("ac", "gain_db"):
                gains[corner] = value
            if (bench, figure) == ("sleep", "sleep_ua"):
                sleeps[corner] = value
        rows.append(cells)
    if not gains or not sleeps:
        raise SystemExit("records: no crossing gave ac.gain_db or sleep.sleep_ua")
    leakiest = max(sleeps, key=sleeps.get)
    least = min(gains, key=gains.get)
    under = sorted(corner for corner, gain in gains.items() if gain < GAIN_AIM_DB)
    margin = gains[least] - GAIN_AIM_DB
    aim = (f"The least gain is {gains[least]:.2f} dB at {least}, {abs(margin):.2f} dB {'under' if margin < 0 else 'over'} "
           f"the aim of {GAIN_AIM_DB:g} dB. "
           + (f"Crossings under the aim: {', '.join(f'{corner} ({gains[corner]:.2f} dB)' for corner in under)}."
              if under else "No crossing is under the aim.")
           + f" The largest sleep current is {sleeps[leakiest]:.3g} uA at {leakiest}, against at most 1 uA.")
    write("doc/crossings.rst", "Corner crossings",
          ["Generated by ``make crossings`` (scripts/records.py) from runs of the extracted LNA (drawn by",
           "scripts/layout.py, extracted by scripts/extract.py), ``signoff sim benches/crossings.toml``, one run",
           "of each bench at each crossing. A figure marked miss is outside its row of the specification, or",
           "for sleep_ua and wake_us outside the project's power-down rows. The gain aim of",
           f"{GAIN_AIM_DB:g} dB is the project's margin over the gain row and gates nothing."],
          table(["Crossing"] + [f"{bench}.{figure}" for bench, figure in CROSSING_FIGURES], rows)
          + ["Misses: " + ("none." if not misses else "; ".join(misses) + "."), "", aim, ""])
    absent = [miss for miss in misses if miss.endswith(" missing")]
    if absent:
        print(f"records: {len(absent)} figures are missing, {absent[0]} first", file=sys.stderr)
        return 1
    return 0


def twotone():
    results = simulate(MAIN, "twotone")
    models = simulate(MAIN, "model")
    noises = simulate(MAIN, "noise")
    rows = []
    for corner in corners_of(MAIN):
        values, modelled, noise = results.get(corner), models.get(corner), noises.get(corner)
        if values is None or modelled is None or noise is None:
            raise SystemExit(f"records: twotone, model or noise gave nothing at {corner}")
        rows.append([corner, f"{values['iip3_m40_dbm']:.2f}", f"{values['iip3_m30_dbm']:.2f}",
                     f"{values['im3_slope']:.2f}", f"{modelled['iip3_dbm']:.2f}",
                     f"{modelled['iip3_dbm'] - values['iip3_m40_dbm']:+.2f}",
                     f"{noise['nf_500_db']:.2f}", f"{modelled['nf_db']:.2f}",
                     f"{modelled['transistor_gain_db']:.2f}", f"{modelled['gain_db']:.2f}"])
    write("doc/twotone.rst", "Two-tone intermodulation and the model",
          ["Generated by ``make twotone`` (scripts/records.py) from ``signoff sim signoff/rutile_lna.toml``",
           "with the benches twotone, model and noise at every corner, all on the drawn LNA's extraction.",
           "The two-tone testbench drives tones at 490 and 510 MHz from 50 ohm through the 1 nF block and",
           "takes IIP3 in dBm available from the source at the differential output. The IM3 slope is in dB",
           "per dB between -40 and -30 dBm per tone. The model figures come from the model bench, whose",
           "transistor gain is an .ac of the same extraction at 500 MHz. The NF columns are at 500 MHz, from",
           "the noise testbench (transistors) and from the model. Difference is model less transistor."],
          table(["Corner", "IIP3 -40 dBm (tr.)", "IIP3 -30 dBm (tr.)", "IM3 slope", "IIP3 (model)", "Difference",
                 "NF (tr.)", "NF (model)", "Gain (tr.)", "Gain (model)"], rows))
    return 0


def bondwires():
    """Series inductance on vdd and vss as the package testbenches place it, by net."""
    found = {net.lower(): f"{value} nH" for net, value in BONDWIRE.findall(PACKAGE_DUT.read_text())}
    if set(found) != {"vdd", "vss"}:
        raise SystemExit(f"records: {PACKAGE_DUT.name} holds no lvdd and lvss bondwires in nH")
    return found


def package():
    wires = bondwires()
    plain = list(dict.fromkeys(bench for bench, *_ in PACKAGE_FIGURES))
    results = simulate_benches(MAIN, [f"package_{bench}" for bench in plain] + plain,
                               "--corner", ",".join(PACKAGE_CORNERS), "-j", "2")
    rows = []
    for bench, figure, label, form, scale in PACKAGE_FIGURES:
        cells = [label]
        for corner in PACKAGE_CORNERS:
            for source in (f"package_{bench}", bench):
                value = results[source].get(corner, {}).get(figure)
                if value is None:
                    raise SystemExit(f"records: {source} gave no {figure} at {corner}")
                cells.append(form.format(value / scale))
        rows.append(cells)
    header = ["Figure"] + [f"{corner}, {state}" for corner in PACKAGE_CORNERS for state in ("package", "bare die")]
    write("doc/package.rst", "The LNA in its package",
          ["In a package, the LNA's supply and ground reach the board through bondwires, and the ground",
           "bondwire also carries the return of the input pad and the output loads. The testbenches",
           "package_ac, package_noise and package_sparam run the extracted LNA (drawn by scripts/layout.py,",
           f"extracted by scripts/extract.py) with {wires['vdd']} in series with vdd and {wires['vss']} in series",
           "with vss, fed from an ideal supply on the board. The 300 fF pad and the two 250 fF output loads",
           "return to the die's ground, the LNA's vss, while the EMF, its 50 ohm and the 1 nF DC block return",
           "to board ground. Port 1 of the stability testbench also returns to board ground, so the vss",
           "bondwire lies inside the two-port, and port 2 floats across outp and outn. The bare die columns",
           "come from the ac, noise and sparam testbenches, which tie vss to board ground and feed vdd directly.",
           "",
           f"Every testbench runs at {' and '.join(PACKAGE_CORNERS)}, with trim code 3 held on the die's rails",
           "and the 100 uA reference drawn from the die's vdd. No row of the specification judges these",
           "figures. Run ``make package`` to measure them again after the drawing changes."],
          table(header, rows),
          first=[".. Generated by make package (scripts/records.py) from signoff sim signoff/rutile_lna.toml.", ""])
    return 0


def lumps():
    """The drawn supply wiring as a lump in series with vdd and vss, and what it costs at one corner."""
    corner = ROOT / "build" / "signoff" / "rutile_lna.sim.wiring" / "spec" / "wiring" / LUMP_CORNER
    checked = simulate(MAIN, "wiring", "--corner", LUMP_CORNER)[LUMP_CORNER]
    report = (corner / "wiring_report.txt").read_text()
    nets = {net: (float(ma), float(mv), float(ohms)) for net, ma, mv, ohms in NET_LINE.findall(report)}
    if set(nets) != {"vdd", "vss"}:
        raise SystemExit("records: the wiring report gives no line for vdd and vss")
    drop = (nets["vdd"][1] + nets["vss"][1]) / 1000
    vdd = {entry["name"]: entry["vdd"] for entry in tomllib.loads(LIMITS.read_text())["corner"]}[LUMP_CORNER]
    benches = list(dict.fromkeys(bench for bench, *_ in LUMP_FIGURES))
    plain = simulate_benches(MAIN, benches, "--corner", LUMP_CORNER)
    lumped = simulate_benches(MAIN, benches, "--corner", LUMP_CORNER, "--at", f"vdd={vdd - drop:.5f}")
    rows = []
    for bench, figure, label, unit in LUMP_FIGURES:
        values = []
        for results in (plain, lumped):
            found = [value.get(figure) for key, value in results[bench].items() if key.startswith(LUMP_CORNER)]
            if not found or found[0] is None:
                raise SystemExit(f"records: {bench} gave no {figure} at {LUMP_CORNER}")
            values.append(found[0])
        rows.append([label, f"{values[0]:.2f} {unit}", f"{values[1]:.2f} {unit}", f"{values[1] - values[0]:+.2f}"])
    write("doc/supply_lumps.rst", "The supply wiring as a lump",
          ["The drop check (the wiring testbench) resolves the drawn vdd and vss wiring from the GDS and the",
           "technology LEF's resistances. Its effective resistance of a rail is the worst drop from the pin to a",
           f"device over the rail's whole current. At {LUMP_CORNER} it gives:",
           "",
           *table(["Rail", "Current", "Worst drop", "Effective resistance"],
                  [[net, f"{ma:.2f} mA", f"{mv:.2f} mV", f"{ohms:.3f} ohm"] for net, (ma, mv, ohms) in sorted(nets.items())]),
           f"Put in series with vdd and vss, the two lumps leave the die {drop * 1000:.2f} mV less supply at DC,",
           f"so the ac, noise and model testbenches of the extracted LNA were run at {LUMP_CORNER} with vdd at",
           f"{vdd - drop:.4f} V instead of {vdd:g} V (``signoff sim ... --at vdd=...``). The lumps' own impedance at",
           "RF is a fraction of an ohm and is left out here. The package record holds the bondwires' inductance.",
           f"The drop check's figures at this corner: vdd {checked['drop_vdd_mv']:.2f} mV, vss {checked['drop_vss_mv']:.2f} mV,",
           f"replica {checked['replica_mv']:.2f} mV, current ratio {checked['current_ratio']:.2f}."],
          table(["Figure", "Without", "With the lumps", "Change"], rows),
          first=[".. Generated by make lumps (scripts/records.py) from signoff sim signoff/rutile_lna.toml.", ""])
    return 0


def series_json(given):
    """series.json of the series bench's run, or a file given in its place."""
    if given:
        return Path(given)
    simulate(MAIN, "series", "--corner", "tt", missed_rows=True)
    found = sorted(SERIES_RUNS.glob("spec/series/*/series.json"))
    if len(found) != 1:
        raise SystemExit(f"records: the series bench left {len(found)} series.json files under {SERIES_RUNS}")
    return found[0]


def terminal_names(schematic, lump):
    """The terminals of a lump, instances in parallel named together (xcancel.XC2A, XC2B rfin_cs ends)."""
    by_terminal = {}
    for path, index in lump:
        device = schematic[path]
        name = MOS_TERMINALS[index] if device.kind == "mos" else f"{device.nets[index]} end"
        by_terminal.setdefault(name, []).append(path)
    named = []
    for name, paths in by_terminal.items():
        block = paths[0].split(".")[0]
        shown = [paths[0]] + [path.removeprefix(f"{block}.") for path in paths[1:]]
        named.append(f"{', '.join(shown)} {PLURALS.get(name, name + 's') if len(paths) > 1 else name}")
    return "; ".join(named)


def read_lumps(benches, corners, resistors, expected):
    """Fail unless every run of the last call did, or did not, read the lumped netlist."""
    runs = ROOT / "build" / "signoff" / f"rutile_lna_wiring_lumps.sim.{'+'.join(benches)}" / "spec"
    for bench in benches:
        for corner in corners:
            cells = runs / bench / corner / "cells.spice"
            if not cells.is_file():
                raise SystemExit(f"records: the run left no {cells}")
            text = cells.read_text()
            found = [f"\n{name} " in text for name in resistors]
            if (all(found) if expected else any(found)) != expected:
                raise SystemExit(f"records: {cells} {'lacks' if expected else 'holds'} the lumps of {LUMPED}")


def wiring_lumps(argv):
    """The series wiring and gate resistances as lumps in the extraction, against the plain extraction."""
    from rutile.lumps import LumpError, lump, read_series
    from rutile.wiring import schematic_devices

    given = None
    if argv[:1] == ["--series"] and len(argv) == 2:
        given = argv[1]
    elif argv:
        raise SystemExit("records: usage: records.py wiring-lumps [--series SERIES_JSON]")
    if not (ROOT / EXTRACTED).is_file():
        raise SystemExit(f"records: {EXTRACTED} does not exist; run make layout")

    # place the lumps
    source = series_json(given)
    try:
        segments, gates = read_series(source)
        judged = json.loads(source.read_text()).get("gds")
        if not judged or (ROOT / judged).resolve() != (ROOT / DRAWN).resolve():
            raise LumpError(f"{source.name} judged {judged}, not the drawing {DRAWN} that was extracted")
        schematic = schematic_devices()
        lumped = lump((ROOT / EXTRACTED).read_text(), segments, gates, schematic)
    except LumpError as error:
        raise SystemExit(f"records: cannot lump the extraction: {error}")
    (ROOT / LUMPED).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / LUMPED).write_text(lumped.text)
    print(f"records: wrote {LUMPED} with {len(segments)} wiring lumps and {len(gates)} gate resistances", flush=True)

    # run both netlists, and check which one each run read
    benches = list(dict.fromkeys(bench for bench, *_ in WIRING_LUMP_FIGURES))
    corners = corners_of(WIRING_LUMPS)
    plain = simulate_benches(WIRING_LUMPS, benches, "-j", "2")
    read_lumps(benches, corners, lumped.resistors, False)
    with_lumps = simulate_benches(WIRING_LUMPS, benches, "-j", "2", "-D", f"netlist={LUMPED}")
    read_lumps(benches, corners, lumped.resistors, True)

    # judge each change
    rows, misses = [], []
    for corner in corners:
        for bench, figure, label, allowed in WIRING_LUMP_FIGURES:
            values = [results[bench].get(corner, {}).get(figure) for results in (plain, with_lumps)]
            if None in values:
                raise SystemExit(f"records: {bench} gave no {figure} at {corner}")
            change = values[1] - values[0]
            within = abs(change) <= allowed
            if not within:
                misses.append(f"- {corner}: {label} changed by {change:+.2f} dB, allowed {allowed:g} dB")
            rows.append([corner, label, f"{values[0]:.2f} dB", f"{values[1]:.2f} dB", f"{change:+.2f} dB",
                         f"{allowed:g} dB", "within" if within else "miss"])

    # list the lumps
    placed = []
    for segment in segments:
        moved = terminal_names(schematic, segment.lump)
        placed.append([segment.branch, segment.net, segment.source, segment.sink, moved, str(segment.moved),
                       f"{segment.ohms:.3g} ohm"])
    own = [[gate.device, str(gate.fingers), str(gate.ends), str(gate.moved), f"{gate.ohms:.3g} ohm"] for gate in gates]
    origin = (f"the file {source} given in place of the series testbench's run" if given else
              "the series testbench's run, ``signoff sim signoff/rutile_lna.toml series``")

    write("doc/wiring_lumps.rst", "The signal wiring as lumps",
          ["The extraction holds the wiring's capacitance but none of its resistance, and the kit's MOS models",
           "hold no gate resistance at rfmode = 0. This record puts both back into a copy of the extracted",
           f"netlist ({LUMPED}) and runs the ac and noise testbenches on the plain and the lumped extraction",
           f"at {', '.join(corners[:-1])} and {corners[-1]} (``{WIRING_LUMPS}``). The two crossings are ff at 85 C",
           "and 1.14 V with bcs passives, where the gain is least, and ff_cold with wcs passives, where S11 is",
           "worst. signoff takes the copy as the LNA's extraction (``-D netlist=...``), and its comparison of",
           "the copy with the schematic matches as it does for the plain extraction.",
           "",
           f"The figures come from {origin}.",
           "Each wiring segment moves the terminals that it feeds off their net onto a node of their own,",
           "joined to the net by a resistor of the segment's figure (the current-weighted mean from its",
           "source to the sink's contacts). Each device's own gate resistance is then placed in series with",
           "the gates of all its fingers, behind any wiring lump on them. The resistors make thermal noise at",
           "the circuit temperature. The wiring's capacitance stays on the net, at the source end of each lump.",
           "",
           "The extraction stands for the drawn LNA where every change is within its allowance: gain and NF",
           "0.15 dB, S11 0.3 dB and the output imbalance 0.05 dB."],
          table(["Corner", "Figure", "Plain", "Lumped", "Change", "Allowed", "Verdict"], rows)
          + (["Misses: none.", ""] if not misses else ["Misses:", "", *misses, ""])
          + ["Wiring lumps", "------------", "",
             *table(["Branch", "Net", "From", "To", "Terminals moved", "Moved in the extraction", "Lump"], placed),
             "Gate resistances", "----------------", "",
             *table(["Device", "Fingers", "Contacted ends", "Fingers in the extraction", "Gate resistance"], own)],
          first=[".. Generated by make wiring-lumps (scripts/records.py) from signoff sim of the series testbench and of",
                 "   benches/wiring_lumps.toml.", ""])
    return 0


def supply():
    """Supply to differential output gain at every corner, and the ripple on vdd that keeps the spur
    under the output noise of the quietest 8 MHz channel: ripple = noise / 10^(gain / 20)."""
    results = simulate(MAIN, "supply", "-j", "4")
    gains, ripples = [], []
    for corner in corners_of(MAIN):
        values = results.get(corner)
        if values is None:
            raise SystemExit(f"records: supply gave nothing at {corner}")
        noise = values["channel_noise_uv"]
        gain = [values[f"supply_{mhz}mhz_db"] for mhz in SUPPLY_MHZ]
        gains.append([corner] + [f"{db:+.1f}" for db in gain]
                     + [f"{values[f'lnaout_{mhz}mhz_db']:+.1f}" for mhz in (1, 4)])
        ripples.append([corner, f"{noise:.1f}"] + [f"{noise / 10 ** (db / 20):.1f}" for db in gain])
    write("doc/supply.rst", "Supply to output gain",
          ["Generated by ``make supply`` (scripts/records.py) from ``signoff sim signoff/rutile_lna.toml supply``",
           "at every locked corner, on the drawn LNA's extraction with an ideal vdd source that carries the",
           "ripple, trim code 3 and the 100 uA reference drawn from vdd. The source is held at 0 V through",
           "its 50 ohm, the 1 nF block and the 300 fF pad, and outp and outn carry 250 fF each.",
           "",
           "The first table gives the gain from vdd to outp minus outn, and from vdd to lnaout, in dB.",
           "The second gives the output noise in the quietest 8 MHz channel from 170 to 900 MHz (the",
           "supply testbench's .noise, with the source's noise at 290 K), and the largest ripple on vdd,",
           "in uV rms, whose spur at the output stays under that noise: the noise divided by the gain",
           "from vdd. A spur at any of these frequencies can reach a channel, directly or through the",
           "mixer, so each is held under the quietest channel's noise."],
          table(["Corner"] + [f"{mhz} MHz" for mhz in SUPPLY_MHZ] + ["lnaout 1 MHz", "lnaout 4 MHz"], gains)
          + table(["Corner", "Channel noise (uV)"] + [f"Ripple {mhz} MHz (uV)" for mhz in SUPPLY_MHZ], ripples),
          first=[".. Generated by make supply (scripts/records.py) from signoff sim signoff/rutile_lna.toml.", ""])
    return 0


def oppoint():
    results = simulate(MAIN, "oppoint", "--schematic")
    names = list(next(iter(results.values())))
    rows = [[corner] + [f"{results[corner][name]:.4g}" for name in names] for corner in corners_of(MAIN)]
    print("\n".join(table(["Corner"] + names, rows)))
    return 0


def noise(corner):
    simulate(MAIN, "noise_sum", "--corner", corner, "--schematic")
    folder = ROOT / "build" / "signoff" / "rutile_lna.sim.noise_sum" / "spec" / "noise_sum" / corner
    raws = [str(folder / f"noise_sum_{freq}.raw") for freq in (170, 500, 900)]
    return subprocess.run([sys.executable, "-m", "rutile.contributors", *raws], cwd=ROOT).returncode


def main(argv):
    jobs = {"crossings": crossings, "twotone": twotone, "package": package, "lumps": lumps, "supply": supply, "oppoint": oppoint}
    if len(argv) == 2 and argv[0] == "noise":
        return noise(argv[1])
    if argv[:1] == ["wiring-lumps"]:
        return wiring_lumps(argv[1:])
    if len(argv) != 1 or argv[0] not in jobs:
        print("records: usage: records.py {crossings|twotone|package|lumps|wiring-lumps [--series SERIES_JSON]|supply|oppoint|noise CORNER}",
              file=sys.stderr)
        return 2
    return jobs[argv[0]]()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
