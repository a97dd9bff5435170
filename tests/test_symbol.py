# rutile_lna xschem symbol tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SYMBOL = REPOSITORY / "views" / "rutile_lna.sym"
SUBCIRCUIT = REPOSITORY / "circuit" / "rutile_lna.spice"
INSTANCE = "xlna"
DIRECTIONS = {"rfin": "in", "rfin_cs": "in", "iref": "in", "trim0": "in", "trim1": "in", "trim2": "in", "pd": "in",
              "outp": "out", "outn": "out", "vdd": "inout", "vss": "inout"}
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$", re.M)
ATTRIBUTE = re.compile(r"(\w+)=(\S+)")
NETLIST_COMMAND = "if {[catch {xschem netlist}]} {exit 1}; exit 0"


def subcircuit_ports():
    """Ports of rutile_lna in circuit/rutile_lna.spice, continuation lines joined."""
    text = re.sub(r"\n\+", " ", SUBCIRCUIT.read_text())
    found = re.findall(r"^\.subckt\s+rutile_lna\s+(.*)$", text, re.M | re.I)
    assert len(found) == 1, f"{SUBCIRCUIT.name} holds {len(found)} .subckt rutile_lna lines"
    return found[0].split()


def symbol_pins():
    """Name, direction and centre of each pin box, in file order."""
    pins = []
    for x1, y1, x2, y2, attributes in PIN_BOX.findall(SYMBOL.read_text()):
        values = dict(ATTRIBUTE.findall(attributes))
        pins.append((values.get("name"), values.get("dir"), (float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2))
    return pins


def test_symbol_pins_follow_subcircuit():
    ports = subcircuit_ports()
    pins = symbol_pins()
    print(f"  subcircuit ports: {' '.join(ports)}")
    print(f"  symbol pins:      {' '.join(f'{name}({direction})' for name, direction, _, _ in pins)}")
    assert [name for name, *_ in pins] == ports
    assert {name: direction for name, direction, _, _ in pins} == DIRECTIONS

    # check the netlisting attributes
    text = SYMBOL.read_text()
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist @symname"' in text


def test_symbol_netlists_in_port_order(tmp_path):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH; the symbol cannot be netlisted")

    # place the symbol with a label on each pin, named unlike the pin
    ports = subcircuit_ports()
    nets = {name: f"lab{index}_{name[::-1]}" for index, name in enumerate(ports)}
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{rutile_lna.sym}} 0 0 0 0 {{name={INSTANCE}}}"]
    for index, (name, _, x, y) in enumerate(symbol_pins()):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=l{index} lab={nets[name]}}}")
    schematic = tmp_path / "place.sch"
    schematic.write_text("\n".join(lines) + "\n")

    # netlist with an empty home and the project's symbol on the library path
    home = tmp_path / "home"
    home.mkdir()
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text(f'set XSCHEM_LIBRARY_PATH "${{XSCHEM_SHAREDIR}}/xschem_library/devices:{SYMBOL.parent}"\n')
    output = tmp_path / "netlist"
    output.mkdir()
    command = [xschem, "-s", "-x", "--no_x", "--rcfile", str(rcfile), "--netlist_path", str(output),
               "--command", NETLIST_COMMAND, str(schematic)]
    print(f"  running {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=tmp_path, env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"xschem exited with {result.returncode}\n{result.stdout}{result.stderr}"
    netlist = output / "place.spice"
    assert netlist.is_file(), f"xschem wrote no {netlist.name}\n{result.stdout}{result.stderr}"
    text = netlist.read_text()
    print(text)

    # read the instance line
    found = [line.split() for line in text.splitlines() if line.lower().startswith(f"{INSTANCE} ")]
    assert len(found) == 1, f"{len(found)} lines for {INSTANCE} in the netlist"
    nodes, model = found[0][1:-1], found[0][-1]
    assert model == "rutile_lna"
    assert nodes == [nets[name] for name in ports]

    # refuse an empty rutile_lna definition, which would hide the real one
    assert not re.search(r"^\.subckt\s+rutile_lna\b", text, re.M | re.I)
