# Real-number model fit and check

import cmath
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from command_bench import ROOT, Bench, figures
from model_runner import IcarusError, overrides, run_sine

sys.path.insert(0, str(ROOT))
from mallard.errors import MallardError  # noqa: E402
from mallard.fit import compliance, delay, odd_cubic, output_range, output_shunt, transconductance  # noqa: E402
from mallard.measures import thd  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402

FREQ = 100e3
IOUT_PEAK = 200e-6
RLOAD = 1e3
GM_AT = 1e3
DELAY_AT = 1e6
R_AT, C_AT = 1e3, 1e6
INPUT_SPAN = 0.3

# The compliance sweeps stop at 0.75 VDD of differential output voltage, past the 1 %
# drop at every corner (at most 0.6 VDD). Further out, with the outputs near the rails,
# the operating point at tt found only ngspice's transient fallback.
SWEEP_SPAN = 0.75
WAKE_DECK = ROOT / "bench" / "wake.sp"
PERIODS, SETTLE = 4, 2
SAMPLES_PER_PERIOD = 1000

bench = Bench("model")
say, fail, setting = bench.say, bench.fail, bench.setting


def netlist_lines(header, netlist):
    return [f".include {header}", f".include {netlist}"]


def deck(title, header, netlist, body, supply=True):
    return "\n".join([
        f"mallard-drive model bench, {title}",
        *netlist_lines(header, netlist), "",
        *([f".include {ROOT}/bench/supply.inc"] if supply else []),
        body, ".end", ""])


def ac_runs(folder, header, netlist):
    body = """
* inputs at mid-supply through the source resistance, 1 V differential AC
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* DC path for the differential mode, open above 1 Hz
ldc outp outn 1G

* 1 A differential test current into outp
itest outn outp dc 0 ac 0

.control
set num_threads=1
save v(outp) v(outn)

* open-circuit voltage, then output impedance
ac dec 20 100 10meg
write open.raw v(outp) v(outn)
alter vsp acmag=0
alter vsn acmag=0
alter itest acmag=1
ac dec 20 100 10meg
write zout.raw v(outp) v(outn)
.endc"""
    run_noting_fallback(folder, deck("AC", header, netlist, body), "AC", "ac")
    opened, shunted = read_raw(folder / "open.raw"), read_raw(folder / "zout.raw")
    freq = opened.vector("frequency").real
    v_open = opened.vector("v(outp)") - opened.vector("v(outn)")
    z_diff = shunted.vector("v(outp)") - shunted.vector("v(outn)")
    if not np.array_equal(freq, shunted.vector("frequency").real):
        fail("the two AC sweeps differ in frequency")
    gm = transconductance(freq, v_open, z_diff, GM_AT)
    lag = delay(freq, v_open, z_diff, DELAY_AT)
    rout, cout = output_shunt(freq, z_diff, R_AT, C_AT)
    return gm, lag, rout, cout


def dc_runs(folder, header, netlist, vdd, vin_peak):
    half = vdd / 2
    span = INPUT_SPAN + 0.05
    body = f"""
* inn follows inp around mid-supply, so one sweep sets the differential input
vsp sp 0 dc {half}
bsn sn 0 v = {vdd} - v(sp)
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* differential output voltage, zero for the transfer sweep
vforce outp outn dc 0

.control
set num_threads=1
save v(sp) v(outp) v(outn) i(vforce)

* transfer with the outputs shorted
dc vsp {half - span / 2:.6g} {half + span / 2:.6g} 0.005
write transfer.raw v(sp) v(outp) v(outn) i(vforce)

* compliance at the nominal peak current, each polarity
alter vsp dc = {half + vin_peak / 2:.6g}
dc vforce 0 {SWEEP_SPAN * vdd:.6g} 0.01
write rising.raw v(outp) v(outn) i(vforce)
alter vsp dc = {half - vin_peak / 2:.6g}
dc vforce 0 {-SWEEP_SPAN * vdd:.6g} -0.01
write falling.raw v(outp) v(outn) i(vforce)
.endc"""
    run_noting_fallback(folder, deck("DC", header, netlist, body), "DC", "dc")

    # third-order term and the output common mode
    transfer = read_raw(folder / "transfer.raw")
    vin = 2 * transfer.vector("v(sp)").real - vdd
    iout = transfer.vector("i(vforce)").real
    a1, a3 = odd_cubic(vin, iout, INPUT_SPAN)
    middle = int(np.argmin(np.abs(vin)))
    vcm = float((transfer.vector("v(outp)").real[middle] + transfer.vector("v(outn)").real[middle]) / 2)

    # compliance of each output, from both polarities
    limits = []
    for name in ("rising", "falling"):
        sweep = read_raw(folder / f"{name}.raw")
        vdiff = sweep.vector("v-sweep").real
        limits.append(compliance(vdiff, sweep.vector("i(vforce)").real,
                                 sweep.vector("v(outp)").real, sweep.vector("v(outn)").real))
    vout_min, vout_max = output_range(limits)
    return a1, a3, vcm, vout_min, vout_max


def run_noting_fallback(folder, text, title, stem):
    # Powered-down operating points, those of the compliance sweeps with the outputs near
    # the rails, and the enabled ones at ss_cold hang on subthreshold currents in the
    # keeper and clamp stacks, so ngspice may find them only by source stepping or its
    # transient fallback, as sign-off notes for a deck. Either is reported, and a run
    # that finds none fails.
    log, _ = bench.run(folder, text, allow="stepping failed", stem=stem)
    lowered = log.lower()
    if "stepping failed" in lowered:
        if "transient op finished successfully" in lowered:
            say(f"the {title} run reached an operating point only by the transient fallback of ngspice")
        elif "source stepping completed" in lowered:
            say(f"the {title} run reached an operating point by source stepping")
        else:
            fail(f"an operating point of the {title} run did not converge")
    return log


def power_down_run(folder, header, netlist):
    body = f"""
* supply, kit PMOS reference, trim code 4 and pads, driver powered down
vdd vdd 0 {{vdd}}
vrefs refs 0 {{vdd}}
irefd refd 0 20u
.include {ROOT}/bench/reference.inc
rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
ren en 0 10k
cpadp outp 0 1p
cpadn outn 0 1p

* +100 mV differential input, which must not reach the outputs
vsp sp 0 dc {{vdd/2 + 0.05}}
vsn sn 0 dc {{vdd/2 - 0.05}}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* 1 A differential test current into outp, the keepers alone hold the outputs
itest outn outp dc 0 ac 1

.control
set num_threads=1
save v(outp) v(outn)
ac dec 20 100 10meg
write powerdown.raw v(outp) v(outn)
.endc"""
    run_noting_fallback(folder, deck("power-down", header, netlist, body, supply=False), "power-down", "powerdown")

    # each output's R to the common mode, from the differential impedance at 1 kHz
    sweep = read_raw(folder / "powerdown.raw")
    freq = sweep.vector("frequency").real
    rout_pd, _ = output_shunt(freq, sweep.vector("v(outp)") - sweep.vector("v(outn)"), R_AT, C_AT)
    return rout_pd


def wake_run(folder, header, netlist):
    if not WAKE_DECK.exists():
        fail(f"{WAKE_DECK} is missing")
    text = WAKE_DECK.read_text()

    # this corner's netlist in place of the schematic include
    include = re.compile(r"(?im)^\.include\s+['\"]?spice/mallard_drive\.spice['\"]?\s*$")
    if len(include.findall(text)) != 1:
        fail(f"{WAKE_DECK} must include spice/mallard_drive.spice once")
    text = include.sub(lambda match: "\n".join(netlist_lines(header, netlist)), text)

    # End the control section where wake_us is printed, to skip the deck's later runs.
    printed = re.search(r"(?im)^\s*print\b.*\bwake_us\b.*$", text)
    if printed is None:
        fail(f"{WAKE_DECK} never prints wake_us")
    log = run_noting_fallback(folder, text[:printed.end()] + "\n.endc\n.end\n", "wake", "wake")
    wake_us = figures(log).get("wake_us")
    if wake_us is None or not math.isfinite(wake_us) or wake_us < 0:
        fail(f"the wake deck gave no valid wake_us ({wake_us})")
    return wake_us * 1e-6


def transient(folder, header, netlist, vin_peak):
    body = f"""
* {2e6 * IOUT_PEAK:.0f} uA peak-to-peak at {FREQ / 1e3:.0f} kHz, 1 kOhm source each side
vsp sp 0 sin({{vdd/2}} {vin_peak / 2:.6g} {FREQ:.6g})
vsn sn 0 sin({{vdd/2}} {-vin_peak / 2:.6g} {FREQ:.6g})
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp load {RLOAD:g}
vsense load outn 0

.control
set num_threads=1
save i(vsense)
tran 20n {(SETTLE + PERIODS) / FREQ:.6g} 0 20n
write tran.raw i(vsense)
.endc"""
    run_noting_fallback(folder, deck("transient", header, netlist, body), "transient", "transient")
    plot = read_raw(folder / "tran.raw")
    return thd(plot.vector("time").real, plot.vector("i(vsense)").real, FREQ, periods=PERIODS)


def icarus(folder, parameters, vin_peak):
    # write the parameters for Icarus, then run the sine
    lines = [f"# model parameters at corner {setting('SIGNOFF_CORNER')}, written by bench/model.py"]
    (folder / "model.cf").write_text("\n".join(lines + overrides(parameters)) + "\n")
    stimulus = {"freq_hz": FREQ, "amp_v": vin_peak, "rload_ohm": RLOAD, "settle_periods": SETTLE,
                "periods": PERIODS, "samples_per_period": SAMPLES_PER_PERIOD}
    say(f"running Icarus in {folder}")
    samples = run_sine(folder, stimulus)
    return thd(samples[:, 0], samples[:, 2], FREQ, periods=PERIODS)


def main():
    header = setting("SIGNOFF_HEADER")
    folder = Path(setting("SIGNOFF_DIR"))
    netlist = bench.write_macro(folder, bench.macro(setting("SIGNOFF_NETLIST")))
    vdd = float(setting("SIGNOFF_VDD"))

    try:
        # block runs for the parameters
        gm, lag, rout, cout = ac_runs(folder, header, netlist)
        vin_peak = IOUT_PEAK / gm
        say(f"Gm {gm * 1e3:.4f} mS, so {vin_peak * 1e3:.2f} mV peak for {2e6 * IOUT_PEAK:.0f} uA peak-to-peak")

        # The DC, power-down, wake and transistor transient runs need only Gm, so they
        # run side by side, one ngspice thread each.
        with ThreadPoolExecutor(max_workers=4) as pool:
            dc = pool.submit(dc_runs, folder, header, netlist, vdd, vin_peak)
            power_down = pool.submit(power_down_run, folder, header, netlist)
            awake = pool.submit(wake_run, folder, header, netlist)
            tran = pool.submit(transient, folder, header, netlist, vin_peak)
            a1, a3, vcm, vout_min, vout_max = dc.result()
            rout_pd = power_down.result()
            say(f"powered down, {rout_pd / 1e9:.3g} GOhm from each output to the common mode")
            wake = awake.result()
            say(f"awake {wake * 1e6:.3g} us after en rises")
            transistors = tran.result()
        parameters = {"gm_s": gm, "g3_a_per_v3": a3, "delay_s": lag, "rout_ohm": rout, "cout_f": cout,
                      "vcm_v": vcm, "vout_min_v": vout_min, "vout_max_v": vout_max, "rout_pd_ohm": rout_pd,
                      "wake_s": wake}

        # the model, against the transistor transient, which the fit never used
        model = icarus(folder, parameters, vin_peak)
    except (MallardError, IcarusError) as error:
        fail(str(error))

    # compare the two as phasors, so a swapped sign or a lag counts too
    gm_transistors = cmath.rect(transistors.fundamental / vin_peak, math.radians(transistors.phase_deg))
    gm_model = cmath.rect(model.fundamental / vin_peak, math.radians(model.phase_deg))
    phase_error = math.degrees(cmath.phase(gm_model / gm_transistors))
    results = {
        "gm_error_pct": 100 * abs(gm_model - gm_transistors) / abs(gm_transistors),
        "gm_ms": gm * 1e3,
        "gm_dc_ms": a1 * 1e3,
        "gm_transistors_ms": abs(gm_transistors) * 1e3,
        "gm_model_ms": abs(gm_model) * 1e3,
        "phase_error_deg": phase_error,
        "g3_ma_per_v3": a3 * 1e3,
        "delay_ns": lag * 1e9,
        "rout_mohm": rout / 1e6,
        "cout_pf": cout * 1e12,
        "vcm_v": vcm,
        "vout_min_v": vout_min,
        "vout_max_v": vout_max,
        "rout_pd_mohm": rout_pd / 1e6,
        "wake_us": wake * 1e6,
        "thd_transistors_dbc": transistors.thd_dbc,
        "thd_model_dbc": model.thd_dbc,
    }
    bench.report(results, digits=6)


if __name__ == "__main__":
    main()
