# Regulation loop stability

import math
import re
from pathlib import Path

from command_bench import ROOT, Bench, figures, lines_of

GATE = "tian_gate"
LOW = 10
SWEEP = f"ac dec 20 {LOW} 10g"
bench = Bench("reg_loop")
say, fail, setting = bench.say, bench.fail, bench.setting


def on_net(node, net):
    # Resistance extraction splits a net into pieces named NET__*.
    return re.fullmatch(rf"(?i){net}(__\w+)?", node) is not None


def opened(lines, cell):
    body = bench.subcircuit(lines, cell)

    # find the regulation device by its nets, every finger of it once extracted
    found = []
    for n, line in enumerate(body):
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 6 and re.match(r"(?i)[mx]", words[0]) and re.search(r"(?i)[np]mos", words[5]):
            if on_net(words[2], "x") and (on_net(words[1], "g5") or on_net(words[3], "g5")):
                found.append(n)
    if not found:
        fail(f"{cell} has no MOS device with gate x and drain g5")
    if any(GATE in line.split() for line in body):
        fail(f"{cell} already has a net {GATE}")

    # move its gates onto the injection node
    tapped = {body[n].split()[2] for n in found}
    if len(tapped) != 1:
        fail(f"{cell} has its regulation gates on {len(tapped)} pieces of net x")
    tapped = tapped.pop()
    for n in found:
        words = body[n].split()
        words[2] = GATE
        body[n] = " ".join(words)
    say(f"opening {cell} at {len(found)} device(s) between {tapped} and {GATE}")
    head = body[0].split()
    head[1] = cell + "_open"
    text = [" ".join(head), *body[1:-1],
            "* Tian injection at the break, zero at DC so the operating point stays",
            f"vtian {tapped} {GATE} dc 0 ac 0",
            f"itian 0 {tapped} dc 0 ac 0",
            f".ends {cell}_open"]
    return text, tapped


def top_cell():
    lines = bench.top_cell()
    for instance, cell in (("xmna", "md_mirror_n"), ("xmpa", "md_mirror_p")):
        hits = [n for n, line in enumerate(lines) if line.split()[:1] == [instance] and line.split()[-1] == cell]
        if len(hits) != 1:
            fail(f"mallard_drive has no instance {instance} of {cell}")
        lines[hits[0]] += "_open"
    return lines


def injections(side, instance, tapped, plot):
    voltage, current = f"v.xdut.{instance}.vtian", f"i.xdut.{instance}.itian"
    node, branch = f"v(xdut.{instance}.{tapped})", f"{voltage}#branch"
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
    cells = lines_of(Path(netlist).read_text())
    open_n, tapped_n = opened(cells, "md_mirror_n")
    open_p, tapped_p = opened(cells, "md_mirror_p")

    # write the deck
    deck = "\n".join([
        "mallard-drive regulation loop bench",
        f".include {header}",
        f".include {netlist}",
        *open_n, "", *open_p, "",
        *top_cell(), "",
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
save v(xdut.xmna.{tapped_n}) v.xdut.xmna.vtian#branch v(xdut.xmpa.{tapped_p}) v.xdut.xmpa.vtian#branch

* Tian's two injections, NMOS mirror then PMOS mirror{injections("n", "xmna", tapped_n, "ac1")}
{injections("p", "xmpa", tapped_p, "ac3")}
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
