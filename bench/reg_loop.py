# Regulation loop stability

import math
import re
from pathlib import Path

from command_bench import ROOT, TOP, Bench, Element, figures, move_gates

LOW = 10
SWEEP = f"ac dec 20 {LOW} 10g"

# the regulation loop of one mirror of each kind, by the instance path of its nets
MIRRORS = {"n": "xmna", "p": "xmpa"}
bench = Bench("reg_loop")
say, fail, setting = bench.say, bench.fail, bench.setting


def on_net(node, net):
    # Resistance extraction splits a net into pieces named NET__*.
    return re.fullmatch(rf"{net}(__\w+)?", node) is not None


def opened(macro, side, instance):
    # find the regulation device by its nets, every finger of it once extracted
    regulated, amplified, gate = f"{instance}_x", f"{instance}_g5", f"{instance}_tian_gate"
    for net in (regulated, amplified):
        bench.need_net(macro, net)
    if gate in macro.nets():
        fail(f"{TOP} already has a net {gate}")
    found = [device for device in macro.elements
             if device.is_mos() and on_net(device.nets[1], regulated)
             and (on_net(device.nets[0], amplified) or on_net(device.nets[2], amplified))]
    if not found:
        fail(f"no MOS device of {TOP} has its gate on {regulated} and its drain or source on {amplified}")

    # move its gates onto the injection node
    tapped = {device.nets[1] for device in found}
    if len(tapped) != 1:
        fail(f"{TOP} has the regulation gates of {instance} on {len(tapped)} pieces of net {regulated}")
    tapped = tapped.pop()
    moved = move_gates(found, gate)
    say(f"broke {tapped} into {gate}: moved {moved} gate terminals")

    # Tian injection at the break, zero at DC so the operating point stays
    macro.elements += [Element(f"vtian_{side}", [tapped, gate], ["dc", "0", "ac", "0"]),
                       Element(f"itian_{side}", ["0", tapped], ["dc", "0", "ac", "0"])]
    return tapped


def injections(side, tapped, plot):
    voltage, current = f"v.xdut.vtian_{side}", f"i.xdut.itian_{side}"
    node, branch = f"v(xdut.{tapped})", f"{voltage}#branch"
    return f"""
alter {voltage} acmag=1
{SWEEP}
let v1 = {node}
let i1 = {branch}
alter {voltage} acmag=0
alter {current} acmag=1
{SWEEP}
let v2 = {node}
let i2 = {branch}
alter {current} acmag=0
let loop = -1/(1 - 1/(2*({plot}.i1*v2 - {plot}.v1*i2) + {plot}.v1 + i2))
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac unity_{side}_hz when loop_mag=1 fall=1
meas ac phase_{side}_deg find loop_phase at=unity_{side}_hz
meas ac gain_{side} find loop_mag at={LOW}
"""


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))
    rload = setting("SIGNOFF_RLOAD")

    # open both mirrors
    macro = bench.macro(netlist)
    tapped = {side: opened(macro, side, instance) for side, instance in MIRRORS.items()}
    path = bench.write_macro(folder, macro)

    # write the deck
    deck = "\n".join([
        "mallard-drive regulation loop bench",
        f".include {header}",
        f".include {path.name}",
        f".include {ROOT}/bench/supply.inc",
        f"""
* inputs held at mid-supply through the source resistance
vsp sp 0 {{vdd/2}}
vsn sn 0 {{vdd/2}}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* differential load, also the DC path of the differential mode
rload outp outn {rload}

* With every cell extracted, the operating point at ss_cold into 5 kOhm needs more
* than the default 100 iterations before gmin stepping converges.
.option itl1=1000

.control
set num_threads=1
save v(xdut.{tapped["n"]}) v.xdut.vtian_n#branch v(xdut.{tapped["p"]}) v.xdut.vtian_p#branch

* Tian's two injections, NMOS mirror then PMOS mirror{injections("n", tapped["n"], "ac1")}
{injections("p", tapped["p"], "ac3")}
.endc
.end
"""])

    # run ngspice
    # A transient fallback for the operating point can leave the loops in a wrong state, so it fails too.
    text, log = bench.run(folder, deck, trouble="transient op")

    # read the figures
    found = figures(text)
    results = {}
    for side in "np":
        names = [f"unity_{side}_hz", f"phase_{side}_deg", f"gain_{side}"]
        missing = [name for name in names if name not in found]
        if missing:
            fail(f"ngspice printed no {', '.join(missing)}, see {log}")
        unity, phase, gain = (found[name] for name in names)
        # Wrap the margin into one turn, so that a loop that starts inverted reads negative.
        margin = (180 + phase) % 360
        results[f"pm_{side}_deg"] = margin - 360 if margin > 180 else margin
        results[f"unity_{side}_mhz"] = unity / 1e6
        results[f"gain_{side}_db"] = 20 * math.log10(gain) if gain > 0 else math.nan

    bench.report(results)


main()
