# Common-mode loop stability

import re
from pathlib import Path

from command_bench import TOP, Bench, figures, move_gates

LOOP = "vcmc"
BREAK = "vcmc_gate"
bench = Bench("cm_loop")
say, fail, setting = bench.say, bench.fail, bench.setting


def opened(macro):
    # move the injection devices' gates from vcmc onto the break
    # The CMFB's diode on vcmc keeps its gate, so only gates whose device has neither
    # drain nor source on vcmc move.
    bench.need_net(macro, LOOP)
    if BREAK in macro.nets():
        fail(f"{TOP} already has a net {BREAK}")
    injection = [device for device in macro.elements
                 if device.is_mos() and device.nets[1] == LOOP and LOOP not in (device.nets[0], device.nets[2])]
    if not injection:
        fail(f"no MOS device of {TOP} has its gate on {LOOP} and its drain and source elsewhere")
    ends = sorted({net for device in injection for net in (device.nets[0], device.nets[2])})
    moved = move_gates(injection, BREAK)
    say(f"broke {LOOP} into {BREAK}: moved {moved} gate terminals, of devices between {', '.join(ends)}")
    return macro


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))
    cload = setting("SIGNOFF_CLOAD")
    if not re.fullmatch(r"[\d.]+[pf]?", cload):
        fail(f"cload '{cload}' is not a capacitance")

    # write the deck
    macro = bench.write_macro(folder, opened(bench.macro(netlist)))
    deck = "\n".join([
        "mallard-drive common-mode loop bench",
        f".include {header}",
        f".include {macro.name}",
        f"""
* supply, reference and trim code 4
vdd vdd 0 {{vdd}}
iref vdd iref 20u
rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
ren en vdd 10k

* inputs held at mid-supply through the source resistance
vsp sp 0 {{vdd/2}}
vsn sn 0 {{vdd/2}}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* Tian injection at the break, zero at DC so the operating point stays
vinject xdut.vcmc xdut.{BREAK} dc 0 ac 1
iinject 0 xdut.vcmc dc 0 ac 0

* output load under test, DC path for the differential mode
cloadp outp 0 {cload}
cloadn outn 0 {cload}
ldc outp outn 1G

.control
set num_threads=1
save v(xdut.vcmc) vinject#branch
ac dec 20 1k 1g
let vx1 = v(xdut.vcmc)
let ix1 = vinject#branch
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 1k 1g
let vx2 = v(xdut.vcmc)
let ix2 = vinject#branch

* loop gain by Tian's two injections
let loop = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=unity_hz
meas ac dc_gain find loop_mag at=1e3
.endc
.end
"""])
    text, log = bench.run(folder, deck)

    # read the figures
    found = figures(text)
    missing = [name for name in ("unity_hz", "phase_unity", "dc_gain") if name not in found]
    if missing:
        fail(f"ngspice printed no {', '.join(missing)}, see {log}")
    bench.report({"phase_margin_deg": 180 + found["phase_unity"], "unity_mhz": found["unity_hz"] / 1e6,
                  "dc_gain": found["dc_gain"]})


main()
