# Gate stress of the shifters and the guard

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mallard.errors import MallardError  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402

CELLS = ("md_shift_h", "md_shift_l", "md_guard")
MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")
GROUND = {"0", "gnd"}


def say(text):
    print(f"shift_stress: {text}", file=sys.stderr, flush=True)


def fail(text):
    say(text)
    sys.exit(1)


def lines_of(text):
    # join continuation lines and drop comments
    joined = []
    for line in text.lower().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def cell_devices(name):
    # ports and MOS devices (name, kind, drain, gate, source) of one cell
    ports, devices = None, []
    for line in lines_of((ROOT / "spice" / f"{name}.spice").read_text()):
        words = line.split()
        if words[0] == ".subckt" and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and words[0] == ".ends":
            break
        elif ports is not None and words[0][0] == "x":
            model = next((word for word in words[1:] if MOS.match(word)), None)
            if model:
                devices.append((words[0], MOS.match(model)[1], *words[1:4]))
    if ports is None:
        fail(f"no subcircuit {name} in spice/{name}.spice")
    return ports, devices


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    deck = folder / "run.sp"
    if not deck.exists():
        fail(f"no deck {deck}")
    cells = {name: cell_devices(name) for name in CELLS}

    # every instance of the three cells in the deck, with its outer nets
    devices = []
    for line in lines_of(deck.read_text()):
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] != "x" or words[-1] not in cells:
            continue
        instance, nets, cell = words[0], words[1:-1], words[-1]
        ports, inner = cells[cell]
        if len(nets) != len(ports):
            fail(f"{instance} has {len(nets)} pins, {cell} has {len(ports)} ports")
        outside = dict(zip(ports, nets))

        def node(net):
            net = outside.get(net, f"{instance}.{net}")
            return "0" if net in GROUND else net

        for name, kind, drain, gate, source in inner:
            devices.append((f"{instance}.{name}", kind, node(drain), node(gate), node(source)))
    found = {label.split(".")[0] for label, *_ in devices}
    if len(found) < len(CELLS):
        fail(f"the deck holds only {', '.join(sorted(found))}")
    say(f"{len(devices)} MOS devices in {len(found)} instances")

    try:
        plot = read_raw(folder / "stress.raw")
        waves = {"0": np.zeros(plot.points)}
        for _, _, *nets in devices:
            for net in nets:
                if net not in waves:
                    waves[net] = plot.vector(f"v({net})").real
    except MallardError as error:
        fail(str(error))
    say(f"{plot.points} points read")

    # worst gate-source and gate-drain voltage of each device, and when
    time = plot.axis.real
    stress = []
    for label, kind, drain, gate, source in devices:
        for measure, other in (("vgs", source), ("vgd", drain)):
            difference = np.abs(waves[gate] - waves[other])
            index = int(np.argmax(difference))
            stress.append((float(difference[index]), kind, measure, label, time[index]))
    stress.sort(reverse=True)
    worst = {}
    for value, kind, measure, label, moment in stress:
        worst.setdefault(kind, (value, measure, label, moment))
    if "hv" not in worst or "lv" not in worst:
        fail("HV or LV devices missing")
    for value, kind, measure, label, moment in [entry for entry in stress if entry[1] == "hv"][:5]:
        say(f"HV device {label}, {measure} {value:.3f} V at {moment * 1e6:.4f} us")
    value, measure, label, moment = worst["lv"]
    say(f"worst LV device {label}, {measure} {value:.3f} V at {moment * 1e6:.4f} us")
    print(f"vg_max_v = {worst['hv'][0]:.4g}")
    print(f"vg_lv_max_v = {worst['lv'][0]:.4g}")


main()
