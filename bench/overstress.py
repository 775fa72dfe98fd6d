# Gate stress over every device

import re
from pathlib import Path

from command_bench import ROOT, Bench, figures, lines_of

TOP = "mallard_drive"
INSTANCE = "xdut"
MOS = re.compile(r"(?i)sg13_(hv|lv)_(nmos|pmos)$")
GROUND = {"0", "gnd"}

# bench nets of the top-cell ports, in port order
PORTS = ["vdd", "0", "inp", "inn", "outp", "outn", "iref", "trim2", "trim1", "trim0"]

bench = Bench("overstress")
say, fail, setting = bench.say, bench.fail, bench.setting


def subcircuits(lines):
    cells = {}
    name = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[name] = (ports, [])
        elif words[0] == ".ends":
            name = None
        elif name and not words[0].startswith("."):
            cells[name][1].append(words)
    return cells


def flatten(cells, cell, path, nets, devices):
    ports, body = cells[cell]
    for words in body:
        positional = [word for word in words if "=" not in word]
        kind = positional[0][0]
        if kind not in "xm":
            continue
        model = positional[-1]
        pins = [local(pin, path, ports, nets) for pin in positional[1:-1]]
        name = f"{path}.{positional[0]}"
        if model in cells:
            child_ports = cells[model][0]
            if len(child_ports) != len(pins):
                fail(f"{name} has {len(pins)} pins, but {model} has {len(child_ports)} ports")
            flatten(cells, model, name, dict(zip(child_ports, pins)), devices)
        elif MOS.match(model):
            if len(pins) != 4:
                fail(f"{name} has {len(pins)} pins, not drain, gate, source and bulk")
            devices.append((name, model, *pins))


def local(pin, path, ports, nets):
    if pin in GROUND:
        return "0"
    if pin in ports:
        return nets[pin]
    return f"{path}.{pin}"


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))

    # find every MOS device below the driver
    top = bench.top_cell()
    cells = subcircuits(lines_of(Path(netlist).read_text()) + top)
    ports = cells[TOP][0]
    if len(ports) != len(PORTS):
        fail(f"{TOP} has {len(ports)} ports, the bench drives {len(PORTS)}")
    devices = []
    flatten(cells, TOP, INSTANCE, dict(zip(ports, PORTS)), devices)
    if not devices:
        fail(f"no MOS device found below {TOP}")
    nets = sorted(({net for device in devices for net in device[2:5]} | {"outp", "outn"}) - {"0"})
    say(f"{len(devices)} MOS devices on {len(nets)} nets")

    # per device, largest |Vgs| and |Vgd| over the run
    measures = []
    for number, (name, model, drain, gate, source, bulk) in enumerate(devices):
        measures.append(f"let vgs_{number} = vecmax(abs({voltage(gate)} - {voltage(source)}))")
        measures.append(f"let vgd_{number} = vecmax(abs({voltage(gate)} - {voltage(drain)}))")
        measures.append(f"print vgs_{number} vgd_{number}")
    saves = [f"save {' '.join(voltage(net) for net in nets[start:start + 20])}" for start in range(0, len(nets), 20)]

    # write the deck
    deck = "\n".join([
        "mallard-drive gate stress bench",
        f".include {header}",
        f".include {netlist}",
        *top, "",
        f".include {ROOT}/bench/supply.inc",
        """
* 400 mV peak-to-peak differential at 10 kHz, 1 kOhm source each side
vsp sp 0 sin({vdd/2} 0.1 10k)
vsn sn 0 sin({vdd/2} -0.1 10k)
rsp sp inp 1k
rsn sn inn 1k

* The outputs are left open with only their pads, as with an open electrode, so each
* one clips at both rails every period.
xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 mallard_drive

.control
set num_threads=1""",
        *saves,
        """
* three periods
* A 50 ns step limit stopped the run at ss_cold where the outputs swing rail to rail, so
* the step is held to 20 ns.
tran 20n 300u 0 20n

* output swing
meas tran outp_min_v min v(outp)
meas tran outp_max_v max v(outp)
meas tran outn_min_v min v(outn)
meas tran outn_max_v max v(outn)
""",
        *measures,
        ".endc",
        ".end", ""])

    # run ngspice
    text, log = bench.run(folder, deck, trouble="no such vector")

    # read the figures
    found = figures(text)
    missing = [f"{kind}_{number}" for number in range(len(devices)) for kind in ("vgs", "vgd")
               if f"{kind}_{number}" not in found]
    swing = ["outp_min_v", "outp_max_v", "outn_min_v", "outn_max_v"]
    missing += [name for name in swing if name not in found]
    if missing:
        fail(f"ngspice printed no {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}, see {log}")

    # rank the devices
    stress = []
    for number, (name, model, drain, gate, source, bulk) in enumerate(devices):
        label = f"{name} (drain {drain}, gate {gate}, source {source})"
        stress.append((found[f"vgs_{number}"], "vgs", label))
        stress.append((found[f"vgd_{number}"], "vgd", label))
    vgs = max(entry for entry in stress if entry[1] == "vgs")
    vgd = max(entry for entry in stress if entry[1] == "vgd")
    worst = max(vgs, vgd)
    for value, kind, name in sorted(stress, reverse=True)[:8]:
        say(f"{name} {kind} {value:.3f} V")

    # print the figures
    for name in swing:
        print(f"{name} = {found[name]:.4g}")
    print(f"vgs_max_v = {worst[0]:.4g}")
    print(f"vgd_max_v = {vgd[0]:.4g}")
    print(f"vgs_only_max_v = {vgs[0]:.4g}")
    print(f"overstress: worst device {worst[2]}, {worst[1]} {worst[0]:.3f} V")


main()
