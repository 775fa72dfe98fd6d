# Shared pieces of the command benches

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TROUBLE = "error|failed|too small|aborted"
TOP = "mallard_drive"
GROUND = {"0", "gnd"}
MOS = re.compile(r"sg13_(hv|lv)_(nmos|pmos)$")

# terminals of the elements that a netlist may hold, besides subcircuit calls
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}


class NetlistError(Exception):
    pass


class Bench:
    def __init__(self, name):
        self.name = name

    def say(self, text):
        print(f"{self.name}: {text}", file=sys.stderr, flush=True)

    def fail(self, text):
        self.say(text)
        sys.exit(1)

    def setting(self, key):
        value = os.environ.get(key, "")
        if not value:
            self.fail(f"{key} is not set, so run this bench under signoff")
        return value

    def macro(self, netlist):
        # the driver from the configured netlist, flat, whatever the netlist's hierarchy
        text = Path(netlist).read_text(errors="replace")
        try:
            macro = flat_macro(text)
        except NetlistError as error:
            self.fail(f"{netlist}: {error}")
        kind = f"flattened from {macro.instances} instances" if macro.instances else "already flat"
        self.say(f"{TOP} from {Path(netlist).name}, {kind}: {len(macro.elements)} elements on {len(macro.nets())} nets")
        return macro

    def write_macro(self, folder, macro):
        path = folder / "macro.spice"
        path.write_text(f"* {TOP} for bench {self.name}\n" + macro.text())
        return path

    def need_net(self, macro, net):
        if net not in macro.nets():
            self.fail(f"{TOP} has no net {net}")

    def run(self, folder, deck, trouble="", allow="", stem=""):
        # write the deck, run ngspice on it, and return its log
        stem = stem or self.name
        name = f"{stem}.sp"
        (folder / name).write_text(deck)
        self.say(f"running ngspice on {name} in {folder}")
        log = folder / f"{stem}.log"
        notes = folder / f"{stem}.stderr.log"

        # Keep ngspice's notes apart from its printed figures, because the two streams
        # interleave mid-line when they share a file.
        with open(log, "w") as stream, open(notes, "w") as errors:
            done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=stream, stderr=errors)
        text = log.read_text(errors="replace")
        both = text + "\n" + notes.read_text(errors="replace")
        if done.returncode != 0:
            self.fail(f"ngspice exited with {done.returncode}, see {log}")
        words = TROUBLE + (f"|{trouble}" if trouble else "")
        found = re.findall(rf"(?im)^.*(?:{words}).*$", both)
        if allow:
            found = [line for line in found if not re.search(allow, line, re.I)]
        if found:
            self.fail(f"ngspice reported: {found[0].strip()} (see {log} and {notes.name})")
        return both, log

    def report(self, results, digits=5):
        # print every figure once all are known to be finite
        bad = [name for name, value in results.items() if not math.isfinite(value)]
        if bad:
            self.fail(f"figures not finite: {', '.join(bad)}")
        for name, value in results.items():
            print(f"{name} = {value:.{digits}g}")


def lines_of(text):
    # join continuation lines and drop comments and blank lines
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def figures(text):
    return {name.lower(): float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+.\deE]+)", text)}


class Element:
    def __init__(self, name, nets, rest):
        self.name, self.nets, self.rest = name, nets, rest

    @property
    def model(self):
        positional = [word for word in self.rest if "=" not in word]
        return positional[0] if positional else ""

    def is_mos(self):
        return self.name[0] in "xm" and MOS.match(self.model) is not None and len(self.nets) == 4

    def parameter(self, key):
        return next((word.split("=", 1)[1] for word in self.rest if word.startswith(f"{key}=")), None)

    def line(self):
        return " ".join([self.name, *self.nets, *self.rest])


class Macro:
    def __init__(self, ports, elements, cards, instances):
        self.ports, self.elements, self.cards, self.instances = ports, elements, cards, instances

    def nets(self):
        return {net for element in self.elements for net in element.nets} | set(self.ports)

    def text(self):
        return "\n".join([*self.cards, f".subckt {TOP} {' '.join(self.ports)}",
                          *(element.line() for element in self.elements), f".ends {TOP}", ""])


def element(words):
    # split a line into name, terminals and the rest
    name = words[0]
    if name[0] == "x":
        count = len([word for word in words if "=" not in word]) - 2
    elif name[0] in TERMINALS:
        count = TERMINALS[name[0]]
    else:
        raise NetlistError(f"cannot read the element {name}")
    if count < 1 or len(words) < count + 1:
        raise NetlistError(f"{name} has too few terminals")
    return Element(name, words[1:count + 1], words[count + 1:])


def subcircuits(lines):
    # cards outside any subcircuit, and each subcircuit's ports and lines
    cards, cells, name, body = [], {}, None, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if name:
                raise NetlistError(f"{words[1]} is defined inside {name}")
            name, body = words[1], []
            ports = [word for word in words[2:] if "=" not in word]
            if len(ports) < len(words) - 2:
                raise NetlistError(f"{name} takes parameters, which the flattening does not handle")

            # ngspice keeps the first of two subcircuits of one name, so this does too
            cells.setdefault(name, (ports, body))
        elif words[0] == ".ends":
            name = None
        elif name:
            body.append(words)
        elif words[0].startswith("."):
            cards.append(line)
        else:
            raise NetlistError(f"{words[0]} stands outside any subcircuit")
    if name:
        raise NetlistError(f"{name} has no .ends")
    return cards, cells


def flat_name(path, name):
    # keep the element letter first, as ngspice reads it
    joined = "_".join([*path, name])
    return joined if joined[0] == name[0] else name[0] + joined


def expand(cells, cell, path, outside, instances):
    if len(path) > len(cells):
        raise NetlistError(f"{cell} holds itself")
    ports, body = cells[cell]
    for words in body:
        if words[0].startswith("."):
            raise NetlistError(f"{cell} holds {words[0]}, which the flattening does not handle")
        part = element(words)
        nets = [net if net in GROUND else outside.get(net, "_".join([*path, net])) for net in part.nets]
        if part.name[0] == "x" and part.model in cells:
            if len(part.rest) > 1:
                raise NetlistError(f"{flat_name(path, part.name)} passes parameters to {part.model}")
            inner_ports = cells[part.model][0]
            if len(inner_ports) != len(nets):
                raise NetlistError(f"{flat_name(path, part.name)} has {len(nets)} pins, "
                                   f"but {part.model} has {len(inner_ports)} ports")
            instances.append(part.name)
            yield from expand(cells, part.model, [*path, part.name], dict(zip(inner_ports, nets)), instances)
        else:
            yield Element(flat_name(path, part.name), nets, part.rest)


def flat_macro(text):
    # Instance paths join with _ as in the extraction, so xcmfb/tap7 becomes xcmfb_tap7.
    cards, cells = subcircuits(lines_of(text))
    if TOP not in cells:
        raise NetlistError(f"no subcircuit {TOP}")
    ports = cells[TOP][0]
    instances = []
    elements = list(expand(cells, TOP, [], {port: port for port in ports}, instances))
    return Macro(ports, elements, cards, len(instances))


def move_gates(devices, net):
    # put every device's gate onto net
    for device in devices:
        device.nets[1] = net
    return len(devices)
