# Gate stress over every device

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from command_bench import GROUND, ROOT, TOP, Bench, Element

sys.path.insert(0, str(ROOT))
from mallard.errors import MallardError  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402

INSTANCE = "xdut"

# rated current density in mA per um of width, SG13G2 Process Specification,
# Sections 2.8 (Rppd) and 2.9 (Rhigh)
RESISTOR_RATING = {"rppd": 1.2, "rhigh": 0.6}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# bench nets of the top-cell ports, in port order
PORTS = ["vdd", "0", "inp", "inn", "outp", "outn", "iref", "trim2", "trim1", "trim0", "en"]

bench = Bench("overstress")
say, fail, setting = bench.say, bench.fail, bench.setting


def parameter(element, key):
    word = element.parameter(key)
    if word is None:
        return None
    match = re.fullmatch(r"([-+.\deE]+)(meg|[tgkmunpf])?", word)
    if not match:
        fail(f"cannot read {key}={word} of {element.name}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def probe(name):
    return f"vprobe_{name}"


def node(macro, net):
    # the bench's name of a net of the macro
    if net in GROUND:
        return "0"
    if net in macro.ports:
        return PORTS[macro.ports.index(net)]
    return f"{INSTANCE}.{net}"


def stressed(macro):
    # every MOS device and rated resistor, with a 0 V source in series with each resistor
    # so that its current can be read
    devices, resistors, elements = [], [], []
    for element in macro.elements:
        elements.append(element)
        if element.is_mos():
            drain, gate, source = element.nets[:3]
            label = f"{element.name} (drain {drain}, gate {gate}, source {source})"
            devices.append((label, *(node(macro, net) for net in (drain, gate, source))))
        elif element.name[0] == "x" and element.model in RESISTOR_RATING and len(element.nets) == 3:
            width = parameter(element, "w")
            if width is None or width <= 0:
                fail(f"{element.name} has no width")
            resistors.append((element.name, element.model, width * 1e6, f"v.{INSTANCE}.{probe(element.name)}#branch"))
            tail = f"{element.name}_probe"
            elements.append(Element(probe(element.name), [tail, element.nets[1]], ["0"]))
            element.nets[1] = tail
    macro.elements = elements
    return devices, resistors


def voltage(net):
    return "0" if net == "0" else f"v({net})"


# inputs at the two edges of their range: common mode and differential
INPUT_EDGES = {"low": (-0.05, 0.3), "high": (0.15, -0.3)}

# outputs open with their pads, or held through 1 Ohm
HOLDS = {"open": None, "held_low": "0.9", "held_high": "vdd-0.9"}

SOURCES = """
* input source, 1 kOhm each side
vsp sp 0 {sp}
vsn sn 0 {sn}
rsp sp inp 1k
rsn sn inn 1k

* trim code 4
rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* pads, and the output holds
cpadp outp 0 1p
cpadn outn 0 1p
vholdp holdp 0 {hold}
vholdn holdn 0 {hold}
rholdp holdp outp {rhold}
rholdn holdn outn {rhold}

* enable through 10 kOhm from a source with 10 ns edges
ven enable 0 {enable}
ren enable en 10k

* reference from a kit PMOS copy on its own supply
vrefs refs 0 {{vdd}}
irefd refd 0 {iref}
.include {root}/bench/reference.inc

vdd vdd 0 {{vdd}}
xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive
"""

EDGE = "pwl(0 0 2u 0 2.01u {vdd} 42u {vdd} 42.01u 0)"


def inputs(edge):
    common, differential = INPUT_EDGES[edge]
    return (f"{{vdd/2+{common}+{differential / 2}}}", f"{{vdd/2+{common}-{differential / 2}}}")


def case_deck(sources):
    return SOURCES.format(root=ROOT, **sources)


def settled_cases(vdd):
    # operating points with en low, every input edge and output hold, one deck for the
    # reference on and one for it off, each point set by altering the sources of the first
    decks = []
    for reference in ("on", "off"):
        runs = []
        for edge in INPUT_EDGES:
            for hold, level in HOLDS.items():
                common, differential = INPUT_EDGES[edge]
                held = {"0.9": 0.9, "vdd-0.9": vdd - 0.9}.get(level, 0.0)
                alters = [f"alter vsp = {vdd / 2 + common + differential / 2:.6g}",
                          f"alter vsn = {vdd / 2 + common - differential / 2:.6g}",
                          f"alter vholdp = {held:.6g}", f"alter vholdn = {held:.6g}",
                          f"alter rholdp = {1 if level else 1e15:g}", f"alter rholdn = {1 if level else 1e15:g}",
                          f"alter irefd = {20e-6 if reference == 'on' else 0:g}", "op"]
                runs.append((f"settled, reference {reference}, inputs {edge}, outputs {hold}", alters))
        sources = {"sp": "{vdd/2}", "sn": "{vdd/2}", "hold": "0", "rhold": "1e15", "enable": "0", "iref": "20u"}
        decks.append((case_deck(sources), runs, "settled"))
    return decks


def edge_cases():
    # en rises from the settled state and falls again, reference on; then en before iref
    # With open outputs clipped at the rails, the stopping mirrors hold them there for
    # about a millisecond after en falls, so that case runs 1 ms past the edge, with the
    # step allowed to grow to 1 us once the edges are past.
    cases = []
    for edge, hold in (("low", "open"), ("high", "held_low"), ("low", "held_high")):
        sp, sn = inputs(edge)
        level = HOLDS[hold]
        sources = {"sp": sp, "sn": sn, "hold": f"{{{level}}}" if level else "0",
                   "rhold": "1" if level else "1e15", "enable": EDGE, "iref": "20u"}
        analysis = "tran 20n 80u 0 100n" if level else "tran 20n 1.042m 0 1u"
        cases.append((case_deck(sources), [(f"both edges of en, inputs {edge}, outputs {hold}", [analysis])],
                      "edges"))
    sources = {"sp": "{vdd/2}", "sn": "{vdd/2}", "hold": "0", "rhold": "1e15",
               "enable": "pwl(0 0 2u 0 2.01u {vdd})", "iref": "pwl(0 0 22u 0 23u 20u)"}
    cases.append((case_deck(sources),
                  [("en 20 us before iref, from the settled state with iref off, outputs open",
                    ["tran 20n 50u 0 100n"])], "edges"))
    return cases


def clip_case():
    # 400 mV peak-to-peak at 10 kHz into open outputs, so each output clips at both rails
    # A 50 ns step limit stopped the run at ss_cold where the outputs swing rail to rail,
    # so the step is held to 20 ns. One and a half periods take each output into and out
    # of both rails.
    sources = {"sp": "sin({vdd/2} 0.1 10k)", "sn": "sin({vdd/2} -0.1 10k)", "hold": "0",
               "rhold": "1e15", "enable": "{vdd}", "iref": "20u"}
    return (case_deck(sources), [("enabled, outputs open and clipping, 10 kHz", ["tran 20n 150u 0 20n"])],
            "clip")


def run_deck(folder, number, sources, runs, header, macro, devices, nets, resistors):
    # Each run writes its saved vectors, and the stresses are taken from the raw files,
    # because three ngspice measures for each device and run took longer than the
    # simulations themselves.
    vectors = [voltage(net) for net in nets] + [vector for *_, vector in resistors]
    saves = [f"save {' '.join(vectors[start:start + 20])}" for start in range(0, len(vectors), 20)]
    control = []
    for run, (title, lines) in enumerate(runs):
        control += [f"echo case: {title}", *lines, f"write run{run}.raw"]
    deck = "\n".join([
        f"mallard-drive gate stress bench, {runs[0][0]}",
        f".include {header}",
        f".include {macro}",
        # Hold the truncation error tighter than ngspice's default: on the flat macro
        # at ff_hot the step control lost its step 1.3 us after en falls with the
        # outputs held high.
        ".option trtol=1",
        *sources.rstrip().splitlines(),
        ".control",
        "set num_threads=1",
        *saves,
        *control,
        ".endc",
        ".end", ""])
    case_folder = folder / f"case{number}"
    case_folder.mkdir(exist_ok=True)

    # The settled state hangs the open string and outputs on subthreshold currents, so
    # ngspice may reach its operating point only by source stepping or by its transient
    # operating point. Each is reported, and a run that finds none fails.
    text, log = bench.run(case_folder, deck, trouble="no such vector", allow="stepping failed")
    lowered = text.lower()
    if "stepping failed" in lowered:
        if "transient op finished successfully" in lowered:
            say("  an operating point was reached by the transient operating point of ngspice")
        elif "source stepping completed" in lowered:
            say("  an operating point was reached by source stepping")
        else:
            fail(f"an operating point did not converge, see {log}")

    results = []
    for run, (title, lines) in enumerate(runs):
        try:
            plot = read_raw(case_folder / f"run{run}.raw")
            waves = {net: plot.vector(voltage(net)).real for net in nets}
            currents = [plot.vector(vector).real for *_, vector in resistors]
        except MallardError as error:
            fail(f"case {title}: {error}")
        waves["0"] = np.zeros(plot.points)

        stress = []
        for label, drain, gate, source in devices:
            stress.append((float(np.max(np.abs(waves[gate] - waves[source]))), "vgs", label))
            stress.append((float(np.max(np.abs(waves[gate] - waves[drain]))), "vgd", label))
        swing = {f"{name}_{end}_v": float(reduce(waves[name])) for name in ("outp", "outn")
                 for end, reduce in (("min", np.min), ("max", np.max))}
        density = []
        for (name, model, width, vector), current in zip(resistors, currents):
            milliamps = float(np.max(np.abs(current))) * 1e3 / width
            density.append((100 * milliamps / RESISTOR_RATING[model], milliamps, f"{name} ({model}, w {width:g} um)"))
        results.append((title, stress, swing, density))
    return results


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))

    # find every MOS device and resistor of the driver
    macro = bench.macro(netlist)
    if len(macro.ports) != len(PORTS):
        fail(f"{TOP} has {len(macro.ports)} ports, the bench drives {len(PORTS)}")
    devices, resistors = stressed(macro)
    if not devices:
        fail(f"no MOS device found in {TOP}")
    if not resistors:
        fail(f"no rppd or rhigh found in {TOP}")
    found_models = {model for _, model, *_ in resistors}
    if found_models != set(RESISTOR_RATING):
        fail(f"found only {', '.join(sorted(found_models))} of {', '.join(sorted(RESISTOR_RATING))}")
    probed = bench.write_macro(folder, macro)
    nets = sorted(({net for device in devices for net in device[1:]} | {"outp", "outn"}) - {"0"})
    say(f"{len(devices)} MOS devices on {len(nets)} nets, {len(resistors)} resistors probed")

    # run every deck and keep the worst of each kind
    worst = {}
    swings = {}
    vdd = float(setting("SIGNOFF_VDD"))
    decks = [clip_case()] + settled_cases(vdd) + edge_cases()

    # Run three decks at a time, each ngspice on one thread, because the clip and edge
    # transients set the bench's time.
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(run_deck, folder, number, sources, runs, header, probed, devices, nets, resistors)
                for number, (sources, runs, kind) in enumerate(decks)]
        results = [job.result() for job in jobs]
    for number, ((sources, runs, kind), deck_results) in enumerate(zip(decks, results)):
        say(f"deck {number + 1} of {len(decks)}: {len(runs)} case{'s' if len(runs) > 1 else ''}, {kind}")
        for title, stress, swing, density in deck_results:
            top_entry = max(stress)
            say(f"  {title}: worst {top_entry[2]} {top_entry[1]} {top_entry[0]:.3f} V")
            if kind == "clip":
                swings = swing
            for entry, (_, model, *_) in zip(density, resistors):
                for key in ("density", f"density_{model}"):
                    if key not in worst or entry[0] > worst[key][0]:
                        worst[key] = (*entry, title)
            for value, measure, label in stress:
                for key in (kind, "all", f"all_{measure}"):
                    if key not in worst or value > worst[key][0]:
                        worst[key] = (value, measure, label, title)

    # print the figures
    for name, value in swings.items():
        print(f"{name} = {value:.4g}")
    for kind in ("clip", "settled", "edges"):
        value, measure, label, title = worst[kind]
        print(f"vgs_{kind}_v = {value:.4g}")
        print(f"overstress: {kind} worst {label}, {measure} {value:.3f} V, {title}")
    print(f"vgs_max_v = {worst['all'][0]:.4g}")
    print(f"vgd_max_v = {worst['all_vgd'][0]:.4g}")
    print(f"vgs_only_max_v = {worst['all_vgs'][0]:.4g}")
    print(f"overstress: worst device {worst['all'][2]}, {worst['all'][1]} {worst['all'][0]:.3f} V, {worst['all'][3]}")
    print(f"res_density_pct = {worst['density'][0]:.4g}")
    for model in RESISTOR_RATING:
        percent, milliamps, label, title = worst[f"density_{model}"]
        print(f"overstress: densest {model} {label}, {milliamps * 1e3:.3g} uA/um, {percent:.3g} % of its rating, {title}")


main()
