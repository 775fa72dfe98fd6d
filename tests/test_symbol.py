# Macro symbol against the subcircuit

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SYMBOL = os.path.join(ROOT, "xschem", "mallard_drive.sym")
SUBCIRCUIT = os.path.join(ROOT, "spice", "mallard_drive.spice")
PIN = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}")
TERMINALS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
DIRECTIONS = {"vdd": "inout", "vss": "inout", "outp": "out", "outn": "out"}


def attributes(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


def symbol_pins():
    pins = []
    with open(SYMBOL) as symbol:
        for line in symbol:
            found = PIN.match(line)
            if found:
                left, top, right, bottom = map(float, found.groups()[:4])
                pin = attributes(found[5])
                pins.append((pin["name"], pin["dir"], (left + right) / 2, (top + bottom) / 2))
    return pins


def subcircuit_ports():
    with open(SUBCIRCUIT) as netlist:
        for line in netlist:
            words = line.split()
            if words[:2] == [".subckt", "mallard_drive"]:
                return words[2:]
    pytest.fail(f"no .subckt mallard_drive line in {SUBCIRCUIT}")


def one_instance(folder):
    # Tie a terminal named after each pin to that pin, so every net takes its pin's name.
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {mallard_drive.sym} 0 0 0 0 {name=x1}"]
    for index, (name, direction, x, y) in enumerate(symbol_pins()):
        lines.append(f"C {{{TERMINALS[direction]}}} {x:g} {y:g} 0 0 {{name=p{index} lab={name}}}")
    path = folder / "one_instance.sch"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Netlist one instance of the symbol in xschem, batch mode, empty HOME."""
    executable = shutil.which("xschem")
    if executable is None:
        pytest.fail("xschem is not on PATH, and this test needs it")
    folder = tmp_path_factory.mktemp("xschem")
    (folder / "home").mkdir()
    (folder / "out").mkdir()
    schematic = one_instance(folder)
    env = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "HOME": str(folder / "home")}
    command = [executable, "-q", "-x", "-r", "-s", "-n", "-o", str(folder / "out"),
               "--tcl", f"append XSCHEM_LIBRARY_PATH :{os.path.dirname(SYMBOL)}", str(schematic)]
    print("running", " ".join(command))
    completed = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    path = folder / "out" / "one_instance.spice"
    assert path.is_file(), f"xschem wrote no netlist\n{completed.stdout}{completed.stderr}"
    return path.read_text()


def test_pins_match_the_ports():
    names = [name for name, _, _, _ in symbol_pins()]
    assert sorted(names) == sorted(subcircuit_ports())


def test_pin_directions():
    for name, direction, x, y in symbol_pins():
        assert direction == DIRECTIONS.get(name, "in"), name
        if direction == "in":
            assert x < 0, f"input {name} is not on the left"
        elif direction == "out":
            assert x > 0, f"output {name} is not on the right"
    supplies = {name: y for name, _, _, y in symbol_pins() if name in ("vdd", "vss")}
    assert supplies["vdd"] < 0 < supplies["vss"], "vdd must be on top, vss at the bottom"


def test_instance_port_order(netlist):
    instances = [line.split() for line in netlist.splitlines() if line.lower().startswith("x1 ")]
    assert len(instances) == 1, netlist
    words = instances[0]
    print("netlisted:", " ".join(words))
    assert words[-1] == "mallard_drive"
    assert words[1:-1] == subcircuit_ports()


def test_no_empty_subcircuit(netlist):
    # An empty .subckt mallard_drive in the netlist would shadow the real one.
    assert not re.search(r"^\s*\.subckt\s+mallard_drive\b", netlist, re.IGNORECASE | re.MULTILINE), netlist
