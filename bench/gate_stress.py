# Gate stress of the sine source's devices from a transient's raw file

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mallard.errors import MallardError  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402

MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")
GROUND = {"0", "gnd"}


def lines_of(text):
    # join continuation lines and drop comments
    joined = []
    for line in text.lower().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def subcircuits(lines):
    # ports and instance lines of every .subckt in a list of lines
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0][0] == "x":
            found[name][1].append(line)
    return found


def expand(line, library, prefix, outside, cell, devices, stack=()):
    # every MOS device below one instance line, named by its path, on the deck's nets
    words = [word for word in line.split() if "=" not in word]
    label, nets, master = prefix + words[0], words[1:-1], words[-1]

    def node(net):
        net = outside.get(net, prefix.rstrip(".") + "." + net if prefix else net)
        return "0" if net in GROUND else net

    kind = MOS.match(master)
    if kind:
        if len(nets) < 3:
            raise ValueError(f"{label} has {len(nets)} pins")
        devices.append((label, cell, kind[1], node(nets[0]), node(nets[1]), node(nets[2])))
        return
    if master not in library:
        return
    if master in stack:
        raise ValueError(f"{master} calls itself")
    ports, inner = library[master]
    if len(nets) != len(ports):
        raise ValueError(f"{label} has {len(nets)} pins, {master} has {len(ports)} ports")
    mapping = {port: node(net) for port, net in zip(ports, nets)}
    for child in inner:
        expand(child, library, label + ".", mapping, cell or master, devices, stack + (master,))


def main():
    parser = argparse.ArgumentParser(description="Largest gate voltages of the devices below the named cells")
    parser.add_argument("--cells", required=True, help="comma-separated cells whose devices set the figures")
    parser.add_argument("--bench", default="gate_stress", help="name for the progress lines")
    parser.add_argument("--raw", default="stress.raw")
    arguments = parser.parse_args()
    judged = set(arguments.cells.lower().split(","))
    bench = arguments.bench

    def say(text):
        print(f"{bench}: {text}", file=sys.stderr, flush=True)

    def fail(text):
        say(text)
        sys.exit(1)

    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    deck = folder / "run.sp"
    if not deck.exists():
        fail(f"no deck {deck}")

    # the cells from spice/ and the deck's own subcircuits
    lines = []
    for path in sorted((ROOT / "spice").glob("*.spice")):
        lines += lines_of(path.read_text())
    deck_lines = lines_of(deck.read_text())
    library = subcircuits(lines + deck_lines)
    missing = judged - library.keys()
    if missing:
        fail(f"no subcircuit {', '.join(sorted(missing))} in spice/ or the deck")

    # every device below the deck's top-level instances, with the cell that holds it
    devices, top = [], []
    inside = False
    for line in deck_lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif not inside and words[0][0] == "x":
            top.append(line)
    try:
        for line in top:
            master = [word for word in line.split() if "=" not in word][-1]
            expand(line, library, "", {}, master if master in judged else None, devices)
    except ValueError as error:
        fail(str(error))

    # the judged cells' devices, found below any level of the hierarchy
    chosen = []
    for label, _, kind, drain, gate, source in devices:
        path = label.split(".")
        owner = next((cell for cell in judged if any(master == cell for master in owners(path, top, library))), None)
        chosen.append((label, owner, kind, drain, gate, source))
    judged_devices = [entry for entry in chosen if entry[1]]
    cells_found = {entry[1] for entry in judged_devices}
    if cells_found != judged:
        fail(f"the deck holds no device of {', '.join(sorted(judged - cells_found))}")
    say(f"{len(judged_devices)} MOS devices of {', '.join(sorted(cells_found))}, {len(devices)} in the deck")

    try:
        plot = read_raw(folder / arguments.raw)
        waves = {"0": np.zeros(plot.points)}
        for _, _, _, *nets in judged_devices:
            for net in nets:
                if net not in waves:
                    waves[net] = plot.vector(f"v({net})").real
    except MallardError as error:
        fail(str(error))
    say(f"{plot.points} points read")

    # worst gate-source and gate-drain voltage of each device, and when
    time = plot.axis.real
    stress = []
    for label, _, kind, drain, gate, source in judged_devices:
        for measure, other in (("vgs", source), ("vgd", drain)):
            difference = np.abs(waves[gate] - waves[other])
            index = int(np.argmax(difference))
            stress.append((float(difference[index]), kind, measure, label, time[index]))
    stress.sort(reverse=True)
    worst = {}
    for value, kind, measure, label, moment in stress:
        worst.setdefault(kind, (value, measure, label, moment))
    if "hv" not in worst:
        fail("no HV device")
    for value, kind, measure, label, moment in [entry for entry in stress if entry[1] == "hv"][:5]:
        say(f"HV device {label}, {measure} {value:.3f} V at {moment * 1e6:.4f} us")
    print(f"vg_max_v = {worst['hv'][0]:.4g}")
    if "lv" in worst:
        value, measure, label, moment = worst["lv"]
        say(f"worst LV device {label}, {measure} {value:.3f} V at {moment * 1e6:.4f} us")
        print(f"vg_lv_max_v = {worst['lv'][0]:.4g}")


def owners(path, top, library):
    # the masters along a device's instance path
    masters = []
    lines = top
    for name in path[:-1]:
        line = next((line for line in lines if line.split()[0] == name), None)
        if line is None:
            break
        master = [word for word in line.split() if "=" not in word][-1]
        masters.append(master)
        lines = library.get(master, ((), []))[1]
    return masters


main()
