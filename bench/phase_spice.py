# Gate-level Verilog to a SPICE subcircuit of standard cells

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"vdd": "vddd", "vss": "vss"}
OUTPUT_PINS = {"q", "q_n", "x", "y", "z", "l_hi", "l_lo", "gclk", "sh"}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class ConversionError(Exception):
    pass


def cell_pins(text):
    """Pin order of every .subckt line in the cell netlist."""
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def statements(text):
    return [part.strip() for part in text.split(";") if part.strip()]


def bits(declaration):
    # "[15:0] ph" gives ph[0] .. ph[15], low bit first
    match = re.fullmatch(r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\S+)", declaration.strip())
    if not match:
        raise ConversionError(f"cannot read the declaration {declaration!r}")
    high, low, name = match.groups()
    if high is None:
        return name, [name]
    step = 1 if int(high) >= int(low) else -1
    return name, [f"{name}[{index}]" for index in range(int(low), int(high) + step, step)]


def spice_name(net):
    # ph[3] becomes ph3, and an escaped name loses its backslash
    net = net.strip().lstrip("\\")
    match = re.fullmatch(r"(\S+?)\s*\[(\d+)\]", net)
    if match:
        net = f"{match.group(1)}{match.group(2)}"
    return re.sub(r"[^\w]", "_", net)


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.buses = {}
        self.instances = []
        self.aliases = {}


def parse(text):
    """The one module of a flat netlist as yosys writes it."""
    found = re.findall(r"\bmodule\s+(\S+?)\s*\(", text)
    if len(found) != 1:
        raise ConversionError(f"expected one module, found {len(found)}")
    body = strip_comments(text)
    body = body[body.index("module"):]
    if "endmodule" not in body:
        raise ConversionError("the module has no endmodule")
    body = body[:body.index("endmodule")]
    module = None
    for statement in statements(body):
        words = statement.split()
        keyword = words[0]
        if keyword == "module":
            match = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", statement, re.S)
            module = Module(match.group(1))
            module.port_order = [port.strip() for port in match.group(2).split(",") if port.strip()]
        elif keyword in ("input", "output", "inout"):
            name, members = bits(statement[len(keyword):])
            module.buses[name] = members
        elif keyword in ("wire", "reg"):
            continue
        elif keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, re.S)
            if not match or re.search(r"'[bh]|[~&|^?]", match.group(2)):
                raise ConversionError(f"only plain net assignments can be converted: {statement!r}")
            module.aliases[match.group(1).strip()] = match.group(2).strip()
        else:
            match = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, re.S)
            if not match:
                raise ConversionError(f"cannot read the statement {statement!r}")
            cell, instance, connections = match.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections):
                if re.search(r"'[bh]|\{", net):
                    raise ConversionError(f"{instance} ties {pin} to {net}: map constants to tie cells first")
                pins[pin] = net
            module.instances.append((cell, instance, pins))
    if module is None:
        raise ConversionError("no module header found")
    return module


def convert(text, cells_text, include=None):
    module = parse(text)
    cells = cell_pins(cells_text)
    ports = []
    for port in module.port_order:
        if port not in module.buses:
            raise ConversionError(f"port {port} has no direction")
        ports += module.buses[port]
    port_names = [spice_name(port) for port in ports]
    if len(set(port_names)) != len(port_names):
        raise ConversionError("two ports share a SPICE name")

    # An assignment between two nets joins them under the port's name where there is one.
    joined = {}
    for target, source in module.aliases.items():
        if target in ports and source in ports:
            raise ConversionError(f"ports {target} and {source} are joined, which needs a buffer cell")
        kept, dropped = (target, source) if target in ports else (source, target)
        joined[dropped] = kept

    def resolve(net):
        seen = set()
        while net in joined and net not in seen:
            seen.add(net)
            net = joined[net]
        return net

    # Two nets must not meet under one SPICE name, nor take a supply's.
    names = {supply: f"the supply {supply}" for supply in SUPPLIES.values()} | dict(zip(port_names, ports))

    def node(net):
        net = resolve(net)
        name = spice_name(net)
        if names.setdefault(name, net) != net:
            raise ConversionError(f"nets {names[name]} and {net} both become {name}")
        return name

    lines = [f"* {module.name}, converted from gate-level Verilog by bench/phase_spice.py"]
    if include:
        lines.append(f".include {include}")
    lines += ["", f".subckt {module.name} vddd vss {' '.join(port_names)}"]
    for cell, instance, pins in module.instances:
        if cell not in cells:
            raise ConversionError(f"{instance} is a {cell}, which the cell netlist lacks")
        nodes = []
        for pin in cells[cell]:
            if pin.lower() in SUPPLIES:
                nodes.append(SUPPLIES[pin.lower()])
            elif pin in pins:
                nodes.append(node(pins[pin]))
            elif pin.lower() in OUTPUT_PINS:
                nodes.append(f"{spice_name(instance)}_{pin.lower()}")
            else:
                raise ConversionError(f"input {pin} of {instance} ({cell}) is not connected")
        extra = set(pins) - set(cells[cell])
        if extra:
            raise ConversionError(f"{instance} connects pins that {cell} does not have: {', '.join(sorted(extra))}")
        lines.append(f"x{spice_name(instance)} {' '.join(nodes)} {cell}")
    lines += [f".ends {module.name}", ""]
    return "\n".join(lines), len(module.instances)


def main():
    parser = argparse.ArgumentParser(description="Convert a flat gate-level netlist into a SPICE subcircuit")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--cells", type=Path, help="the standard cells' SPICE netlist (default: the kit's)")
    parser.add_argument("--include", action="store_true", help="write an .include of the cell netlist, by whole path")
    arguments = parser.parse_args()

    cells = arguments.cells
    if cells is None:
        if not os.environ.get("PDK_ROOT"):
            print("phase_spice: error: PDK_ROOT is not set, so give --cells", file=sys.stderr)
            return 1
        cells = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    try:
        text, count = convert(arguments.verilog.read_text(), cells.read_text(),
                              cells.resolve() if arguments.include else None)
    except (ConversionError, OSError) as error:
        print(f"phase_spice: error: {error}", file=sys.stderr)
        return 1
    arguments.spice.parent.mkdir(parents=True, exist_ok=True)
    arguments.spice.write_text(text)
    print(f"phase_spice: {count} cells from {arguments.verilog} written to {arguments.spice}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
