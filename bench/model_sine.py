# Chain model against transistors

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model as driver_fit
from command_bench import ROOT, Bench
from model_runner import IcarusError, overrides, run_sine

sys.path.insert(0, str(ROOT))
from mallard.errors import MallardError  # noqa: E402
from mallard.fit import output_shunt  # noqa: E402
from mallard.measures import thd  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402

FREQ = 100e3
CELLS = 16
IOUT_PEAK = 200e-6
RLOAD = 1e3
FIRST_STEP = 1e-6
R_AT, C_AT = 1e3, 1e6

# The chain settles for four clock steps and measures one period, with a 5 ns step
# limit as in the chain bench. Its amplitude at tt was within 0.01 % of that of the
# chain bench. With a 20 ns limit the run lost its step at ss_cold with md_sine's
# switch slip planted, and with 10 ns it lost it at ss_cold without the slip.
SETTLE = 4 / (32 * FREQ)
MAX_STEP = 5e-9
SAMPLES_PER_PERIOD = 1000

RUNNER = "mallard_sine_run"
SOURCES = [ROOT / "rtl" / "md_phase.sv", ROOT / "model" / "mallard_drive.sv", ROOT / "model" / "mallard_sine.sv",
           ROOT / "model" / "mallard_sine_run.sv"]
CHAIN_INCLUDES = [ROOT / "spice" / "mallard_sine.spice", ROOT / "bench" / "phase_running.inc",
                  ROOT / "bench" / "sine_supply.inc", ROOT / "bench" / "sine_nodeset.inc",
                  ROOT / "bench" / "sine_refs.inc"]
CASCODE = "@n.xdut.xc{cell}.nsg13_hv_pmos[ids]"

bench = Bench("model_sine")
say, fail, setting = bench.say, bench.fail, bench.setting

# the driver's fit runs report under this bench's name
driver_fit.bench.name = bench.name


def fundamental(time, signal, freq=FREQ):
    """Amplitude and phase of the fundamental over the last period."""
    result = thd(np.asarray(time), np.asarray(signal), freq, periods=1, interpolation="cubic")
    return result.fundamental, result.phase_deg


def error_pct(model, transistors):
    if not transistors > 0:
        raise MallardError(f"the transistors' amplitude is {transistors:g}, so no error can be taken")
    return 100 * abs(model - transistors) / transistors


def read_cells(plot):
    # each cell's current from its cascode, every one positive
    currents = []
    for cell in range(CELLS):
        value = float(plot.vector(f"i({CASCODE.format(cell=cell)})").real[0])
        if not math.isfinite(value) or value <= 0:
            raise MallardError(f"cell {cell} carries {value:g} A")
        currents.append(value)
    return currents


def read_filter(plot):
    """R_L and the filter capacitor, from md_sine's differential impedance 2 R_L || C."""
    freq = plot.vector("frequency").real
    z_diff = plot.vector("v(dacp)") - plot.vector("v(dacn)")

    # output_shunt reads 2 R || C/2 across a pair, so the capacitor across it is half its C
    rl, capacitance = output_shunt(freq, z_diff, R_AT, C_AT)
    return rl, capacitance / 2


def dac_run(folder, header, netlist):
    gates = []
    for cell in range(CELLS):
        if cell < CELLS // 2:
            gates += [f"vs{cell} s{cell} 0 0", f"esb{cell} sb{cell} 0 high 0 1"]
        else:
            gates += [f"es{cell} s{cell} 0 high 0 1", f"vsb{cell} sb{cell} 0 0"]
    pins = " ".join([f"s{cell}" for cell in range(CELLS)] + [f"sb{cell}" for cell in range(CELLS)])
    currents = " ".join(CASCODE.format(cell=cell) for cell in range(CELLS))
    text = "\n".join([
        "mallard-sine model bench, md_sine at the park state",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply, enable and the reference current as in the chain",
        "vdd vdd 0 {vdd}",
        "vrefs refs 0 {vdd}",
        "irefs refs irefs 20u",
        "ren en vdd 10k",
        "",
        "* switch gates at vss or vsh, cells 0 to 7 on dacp and 8 to 15 on dacn",
        "eh high 0 vsh 0 1",
        *gates,
        "",
        f"xdut vdd 0 irefs en {pins} dacp dacn vsh vbn md_sine",
        "",
        "* 1 A differential test current into dacp",
        "iac dacn dacp dc 0 ac 1",
        "",
        "* The operating point has several high-impedance loops through vcm, so its search",
        "* starts near the working levels.",
        ".nodeset v(xdut.vcm)={vdd/2-0.05} v(xdut.k3)={0.74*vdd} v(xdut.k1)={0.24*vdd}",
        ".nodeset v(vsh)={vdd-0.55} v(xdut.x)={vdd-0.6} v(xdut.vr)={vdd-1.3} v(xdut.pu)={vdd}",
        ".nodeset v(xdut.vbp)={vdd-1.15} v(xdut.vbc)={vdd-1.65} v(xdut.nb)=0.8 v(xdut.pdp)=0",
        "",
        ".control",
        "set num_threads=1",
        f"save v(dacp) v(dacn) {currents}",
        "",
        "* The transient operating point from vss, as in the chain bench, because",
        "* ngspice's gmin and source stepping fail here.",
        "optran 0 0 0 10n 10u 0",
        "op",
        "write cells.raw",
        "ac dec 10 1k 1meg",
        "write filter.raw v(dacp) v(dacn)",
        ".endc",
        ".end", ""])
    bench.run(folder, text, stem="dac")
    currents = read_cells(read_raw(folder / "cells.raw"))
    rl, cfilter = read_filter(read_raw(folder / "filter.raw"))
    return currents, rl, cfilter


def driver_runs(folder, header, netlist, vdd):
    # the driver model bench's own AC and DC fits, one after the other
    gm, lag, rout, cout = driver_fit.ac_runs(folder, header, netlist)
    _, a3, vcm, vout_min, vout_max = driver_fit.dc_runs(folder, header, netlist, vdd, IOUT_PEAK / gm)
    return {"gm_s": gm, "g3_a_per_v3": a3, "delay_s": lag, "rout_ohm": rout, "cout_f": cout, "vcm_v": vcm,
            "vout_min_v": vout_min, "vout_max_v": vout_max}


def chain_run(folder, header, netlist):
    stop = FIRST_STEP + SETTLE + 1 / FREQ
    text = "\n".join([
        "mallard-sine model bench, chain at 100 kHz with sourced phases",
        f".include {header}",
        f".include {netlist}",
        *(f".include {path}" for path in CHAIN_INCLUDES),
        "ren en vdd 10k",
        "",
        "* phases from the park state, one step a clock from the first step on",
        f".param fsine={FREQ:g}",
        ".param tstep={1/(32*fsine)}",
        f".param tfirst={FIRST_STEP:g}",
        "vrun run 0 {vddd}",
        "vrst rst_n 0 {vddd}",
        "vclk clk 0 0",
        "",
        "xdut vdd 0 vddd clk rst_n run en iref irefs trim2 trim1 trim0 outp outn mallard_sine",
        "",
        "* tissue load",
        f"rload outp load {RLOAD:g}",
        "vsense load outn 0",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* the transient operating point from vss, as in the chain bench",
        "optran 0 0 0 10n 10u 0",
        "save i(vsense) v(xdut.dacp) v(xdut.dacn)",
        "",
        "* four steps to settle and one period to measure",
        f"tran 2n {stop:.6g} 0 {MAX_STEP:.3g}",
        "write chain.raw i(vsense) v(xdut.dacp) v(xdut.dacn)",
        ".endc",
        ".end", ""])
    bench.run(folder, text, stem="chain")
    plot = read_raw(folder / "chain.raw")
    time = plot.vector("time").real
    iout = fundamental(time, plot.signal("i(vsense)"))
    vdac = fundamental(time, plot.signal("v(xdut.dacp)", "v(xdut.dacn)"))
    return iout, vdac


def icarus(folder, parameters, currents):
    # parameters and cell currents for Icarus, then the run
    lines = [f"# chain model parameters at corner {setting('SIGNOFF_CORNER')}, written by bench/model_sine.py"]
    (folder / "model.cf").write_text("\n".join(lines + overrides(parameters, RUNNER)) + "\n")
    (folder / "cells.txt").write_text("".join(f"{current:.9e}\n" for current in currents))
    stimulus = {"freq_hz": FREQ, "first_step_s": FIRST_STEP, "rload_ohm": RLOAD, "settle_s": SETTLE, "periods": 1,
                "samples_per_period": SAMPLES_PER_PERIOD}
    say(f"running Icarus in {folder}")
    samples = run_sine(folder, stimulus, runner=RUNNER, sources=SOURCES, plusargs=["+cells=cells.txt"])
    iout = fundamental(samples[:, 0], samples[:, 2])
    vdac = fundamental(samples[:, 0], samples[:, 1])
    return iout, vdac


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    for path in [Path(header), Path(netlist), *CHAIN_INCLUDES]:
        if not path.is_file():
            fail(f"{path} is missing")

    try:
        # The chain transient is the long run, so the DC and AC fits run beside it.
        with ThreadPoolExecutor(max_workers=1) as pool:
            chain = pool.submit(chain_run, folder, header, netlist)
            currents, rl, cfilter = dac_run(folder, header, netlist)
            say(f"cells {1e6 * sum(currents):.3f} uA in all, R_L {rl:.2f} Ohm, filter {1e12 * cfilter:.3f} pF")
            driver = driver_runs(folder, header, netlist, vdd)
            say(f"driver Gm {1e3 * driver['gm_s']:.4f} mS, g3 {1e6 * driver['g3_a_per_v3']:.3g} uA/V3, "
                f"delay {1e9 * driver['delay_s']:.3g} ns")
            parameters = {"rl_ohm": rl, "cfilter_f": cfilter, **driver}
            model_iout, model_vdac = icarus(folder, parameters, currents)
            chain_iout, chain_vdac = chain.result()
        iout_error = error_pct(model_iout[0], chain_iout[0])
        vdac_error = error_pct(model_vdac[0], chain_vdac[0])
    except (MallardError, IcarusError, OSError, ValueError) as error:
        fail(str(error))

    phase_error = (model_iout[1] - chain_iout[1] + 180) % 360 - 180
    bench.report({
        "iout_error_pct": iout_error,
        "iout_model_pp_ua": 2e6 * model_iout[0],
        "iout_transistors_pp_ua": 2e6 * chain_iout[0],
        "vdac_error_pct": vdac_error,
        "vdac_model_pp_mv": 2e3 * model_vdac[0],
        "vdac_transistors_pp_mv": 2e3 * chain_vdac[0],
        "phase_error_deg": phase_error,
        "itotal_ua": 1e6 * sum(currents),
        "rl_ohm": rl,
        "cfilter_pf": 1e12 * cfilter,
        "gm_ms": 1e3 * driver["gm_s"],
    }, digits=6)


if __name__ == "__main__":
    main()
