# Model and transistor sweeps

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import EngFormatter, FixedLocator, NullFormatter, ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mallard.errors import MallardError  # noqa: E402
from mallard.measures import impedance_at, thd  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402
from model_runner import RUNNER, IcarusError, run_sine  # noqa: E402

CONFIG = "signoff/mallard_drive.toml"
MODEL_RUN = "build/signoff/sweeps.model"
MODEL_CF = f"{MODEL_RUN}/spec/model/tt/model.cf"
ZOUT_RUN = "build/signoff/sweeps.zout"
CORNERS = ("tt", "ss_cold", "ff_hot")
WORK = ROOT / "build" / "sweeps"
DOC = ROOT / "doc"
PARAMETERS = ("gm_s", "g3_a_per_v3", "delay_s", "rout_ohm", "cout_f", "vcm_v", "vout_min_v", "vout_max_v")
WORKERS = 3

# stimulus
IOUT_PEAK = 200e-6
INPUT_RANGE = 0.3
FREQ = 100e3
RLOAD = 1e3
PERIODS, SETTLE = 4, 2
SAMPLES_PER_PERIOD = 1000
AMPLITUDES_MV = (10, 20, 50, 100, 150, 250, 300, 330, 345, 360, 400, 500, 700, 1000, 1500, 1800, 1900,
                 2000, 2200, 2500)
AMPLITUDE_LOADS = (1e3, 5e3)
FREQUENCIES = tuple(float(f"{value:.3g}") for value in np.logspace(3, 6, 13))
LOADS = (200.0, 300.0, 500.0, 700.0, 1e3, 1.5e3, 2e3, 3e3, 4e3, 5e3)
ZOUT_TABLE = tuple(float(f"{value:.3g}") for value in np.logspace(3, 6, 31))
ZOUT_LIMITS = ((1e6, 100e3, "zout_1meg"), (1e3, 20e6, "zout_1k, stretch, tt"))

MODEL_SOURCE = "real-number model, typical-corner parameters"
ZOUT_SOURCE = "transistors, every cell extracted"


class SweepError(Exception):
    pass


@dataclass
class Sweep:
    name: str
    title: str
    source: str
    command: str
    started: str = ""
    status: str = "not run"
    reason: str = ""
    readings: list = field(default_factory=list)

    @property
    def csv(self):
        return DOC / f"sweep_{self.name}.csv"

    @property
    def png(self):
        return DOC / f"sweep_{self.name}.png"


def say(text):
    print(f"sweeps: {text}", flush=True)


def utc_now():
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def relative(path):
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


def finite(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise SweepError(f"{what} is not finite")
    return values


def wrap_deg(angle):
    angle = angle % 360.0
    return angle - 360.0 if angle > 180.0 else angle


def signoff_command(bench, corners, jobs, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs), "--out", out]


def run_signoff(command, log):
    # keep the sign-off output in a log, so the console shows one line a step
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SweepError("signoff is not installed")
    if done.returncode != 0:
        raise SweepError(f"{' '.join(command[:4])} exited with {done.returncode}, see {relative(log)}")


def read_parameters(path):
    if not path.exists():
        raise SweepError(f"{relative(path)} is missing")
    prefix = f"+parameter+{RUNNER}."
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith(prefix):
            name, _, value = line[len(prefix):].partition("=")
            values[name.strip()] = float(value)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise SweepError(f"{relative(path)} lacks {', '.join(missing)}")
    finite([values[name] for name in PARAMETERS], f"a parameter in {relative(path)}")
    return {name: values[name] for name in PARAMETERS}


def output_limit(parameters):
    # differential swing at which the model clips, one output at each limit as in the model
    return parameters["vout_max_v"] - parameters["vout_min_v"]


# Icarus runs

def run_point(folder, model_cf, stimulus):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(model_cf, folder / "model.cf")
    try:
        return run_sine(folder, stimulus)
    except IcarusError as error:
        raise SweepError(str(error)) from None


def measure_point(folder, model_cf, stimulus):
    samples = run_point(folder, model_cf, stimulus)
    time_s, vin, iout, voutp, voutn = samples.T
    freq = stimulus["freq_hz"]
    current = thd(time_s, iout, freq, periods=stimulus["periods"])
    drive = thd(time_s, vin, freq, periods=stimulus["periods"])
    point = {
        "iout_peak_a": current.fundamental,
        "thd_dbc": current.thd_dbc,
        "gm_s": current.fundamental / drive.fundamental,
        "gm_phase_deg": wrap_deg(current.phase_deg - drive.phase_deg),
        "vdiff_peak_v": float(np.max(np.abs(voutp - voutn))),
    }
    finite(list(point.values()), f"a figure of {relative(folder)}")
    return point


def stimulus(freq=FREQ, amp=None, rload=RLOAD):
    return {"freq_hz": freq, "amp_v": amp, "rload_ohm": rload, "settle_periods": SETTLE,
            "periods": PERIODS, "samples_per_period": SAMPLES_PER_PERIOD}


def run_group(sweep, label, points, model_cf):
    # points of one curve, at most WORKERS simulators at a time
    folder = WORK / sweep.name / label.replace(" ", "").lower()
    if folder.exists():
        shutil.rmtree(folder)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(measure_point, folder / name, model_cf, settings) for name, settings in points]
    results, errors = [], []
    for future in futures:
        try:
            results.append(future.result())
        except (SweepError, MallardError, OSError, ValueError) as error:
            errors.append(str(error))
    if errors:
        raise SweepError(f"{len(errors)} of {len(points)} points failed, first: {errors[0]}")
    thds = [result["thd_dbc"] for result in results]
    say(f"{sweep.name}, {label}: {len(points)} points in {time.monotonic() - start:.1f} s, "
        f"THD {min(thds):.1f} to {max(thds):.1f} dBc")
    return results


# Files

def write_csv(sweep, notes, columns, rows):
    lines = [
        "# generated by bench/sweeps.py, do not edit",
        f"# command: {sweep.command}",
        f"# run: {sweep.started}",
        f"# source: {sweep.source}",
        *(f"# {note}" for note in notes),
        ",".join(columns),
    ]
    for row in rows:
        lines.append(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row))
    sweep.csv.write_text("\n".join(lines) + "\n")


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(8, 5), dpi=100, sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, which="major", color="0.85")
        axis.grid(True, which="minor", color="0.93", linewidth=0.5)
    return figure, list(axes[:, 0])


def frequency_axis(axis):
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(EngFormatter(sep=""))
    axis.set_xlabel("Frequency (Hz)")


def plain_log_axis(axis, ticks):
    axis.set_xscale("log")
    axis.xaxis.set_major_locator(FixedLocator(ticks))
    axis.xaxis.set_major_formatter(ScalarFormatter())
    axis.xaxis.set_minor_formatter(NullFormatter())


def save_figure(figure, sweep, title):
    figure.suptitle(title, fontsize=12)
    figure.text(0.01, 0.008, f"{sweep.source}, run {sweep.started}\n{sweep.command}", fontsize=7, color="0.35",
                linespacing=1.3)
    figure.tight_layout(rect=(0, 0.045, 1, 1))
    figure.savefig(sweep.png, dpi=100)
    plt.close(figure)


def parameter_notes(parameters, model_cf):
    values = ", ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return [f"model parameters from {relative(model_cf)}: {values}",
            f"Icarus runs: {SAMPLES_PER_PERIOD} steps a period, {SETTLE} periods settling, "
            f"THD and fundamentals over the next {PERIODS}, 9 harmonics"]


# Model sweeps

def sweep_amplitude(sweep, parameters, model_cf):
    nominal = IOUT_PEAK / parameters["gm_s"]
    amplitudes = sorted({value / 1e3 for value in AMPLITUDES_MV} | {nominal})
    limit = output_limit(parameters)
    rows, curves = [], {}
    for rload in AMPLITUDE_LOADS:
        points = [(f"{amp * 1e3:.2f}mv", stimulus(amp=amp, rload=rload)) for amp in amplitudes]
        results = run_group(sweep, f"{rload / 1e3:g} kOhm", points, model_cf)
        clipped = [result["vdiff_peak_v"] >= limit * (1 - 1e-9) for result in results]
        curves[rload] = (results, clipped)
        for amp, result, clip in zip(amplitudes, results, clipped):
            rows.append((rload, amp * 1e3, 2e6 * result["iout_peak_a"], result["thd_dbc"], result["vdiff_peak_v"],
                         int(clip), int(amp <= INPUT_RANGE)))

    # clipping onset, scaled from the last point below the limit
    onsets = {}
    for rload, (results, clipped) in curves.items():
        below = [n for n, clip in enumerate(clipped) if not clip]
        first = next((n for n, clip in enumerate(clipped) if clip), None)
        if first is None or not below or below[-1] != first - 1:
            onsets[rload] = None
            continue
        last = below[-1]
        onsets[rload] = min(amplitudes[last] * limit / results[last]["vdiff_peak_v"], amplitudes[first])

    write_csv(sweep, [f"{FREQ / 1e3:g} kHz; clipping at a differential output of {limit:.4g} V peak; "
                      f"input range +-{INPUT_RANGE:g} V differential; nominal {nominal * 1e3:.2f} mV peak "
                      f"for {2e6 * IOUT_PEAK:.0f} uA pp", *parameter_notes(parameters, model_cf)],
              ["rload_ohm", "vin_peak_mv", "iout_pp_ua", "thd_dbc", "vdiff_peak_v", "clipped", "in_input_range"],
              rows)

    # THD against input amplitude
    figure, (axis,) = new_figure()
    axis.axvspan(INPUT_RANGE * 1e3, amplitudes[-1] * 1.1e3, color="0.92", zorder=0,
                 label=f"beyond the +-{INPUT_RANGE:g} V input range")
    for (rload, (results, _)), color in zip(curves.items(), ("tab:blue", "tab:orange")):
        axis.plot([amp * 1e3 for amp in amplitudes], [result["thd_dbc"] for result in results], "o-",
                  color=color, markersize=3.5, label=f"{rload / 1e3:g} kOhm load")
        if onsets[rload] is not None:
            axis.axvline(onsets[rload] * 1e3, color=color, linestyle="--", linewidth=1,
                         label=f"clipping from {onsets[rload] * 1e3:.0f} mV ({rload / 1e3:g} kOhm)")
    axis.axvline(nominal * 1e3, color="0.3", linestyle=":", linewidth=1,
                 label=f"nominal, {2e6 * IOUT_PEAK:.0f} uA pp")
    plain_log_axis(axis, (10, 20, 50, 100, 200, 500, 1000, 2000))
    axis.set_xlim(amplitudes[0] * 0.9e3, amplitudes[-1] * 1.1e3)
    axis.set_xlabel("Differential input amplitude (mV peak)")
    axis.set_ylabel("THD of output current (dBc)")
    axis.legend(fontsize=8, loc="upper left")
    save_figure(figure, sweep, f"THD against input amplitude, {FREQ / 1e3:g} kHz")

    # readings
    at_nominal = {rload: results[amplitudes.index(nominal)]["thd_dbc"] for rload, (results, _) in curves.items()}
    sweep.readings.append("THD at 400 uA pp: " + ", ".join(
        f"{value:.1f} dBc ({rload / 1e3:g} kOhm)" for rload, value in at_nominal.items()))
    for rload, onset in onsets.items():
        if onset is None:
            sweep.readings.append(f"no clipping found at {rload / 1e3:g} kOhm up to {amplitudes[-1] * 1e3:.0f} mV")
        else:
            sweep.readings.append(f"clipping from {onset * 1e3:.0f} mV input peak at {rload / 1e3:g} kOhm "
                                  f"({2e6 * limit / rload:.0f} uA pp)")


def sweep_frequency(sweep, parameters, model_cf):
    amp = IOUT_PEAK / parameters["gm_s"]
    points = [(f"{freq:.0f}hz", stimulus(freq=freq, amp=amp)) for freq in FREQUENCIES]
    results = run_group(sweep, f"{RLOAD / 1e3:g} kOhm", points, model_cf)
    gm = np.array([result["gm_s"] for result in results])
    thds = np.array([result["thd_dbc"] for result in results])
    write_csv(sweep, [f"{amp * 1e3:.2f} mV peak ({2e6 * IOUT_PEAK:.0f} uA pp), {RLOAD:g} Ohm load",
                      *parameter_notes(parameters, model_cf)],
              ["freq_hz", "gm_ms", "gm_phase_deg", "thd_dbc"],
              [(freq, result["gm_s"] * 1e3, result["gm_phase_deg"], result["thd_dbc"])
               for freq, result in zip(FREQUENCIES, results)])

    # Gm and THD against frequency
    figure, (top, bottom) = new_figure(2)
    top.plot(FREQUENCIES, gm * 1e3, "o-", markersize=3.5, color="tab:blue")
    top.set_ylim(parameters["gm_s"] * 0.98e3, parameters["gm_s"] * 1.02e3)
    top.ticklabel_format(axis="y", useOffset=False)
    top.set_ylabel("|Gm| (mS)")
    bottom.plot(FREQUENCIES, thds, "o-", markersize=3.5, color="tab:red")
    bottom.set_ylim(math.floor(thds.min() / 10) * 10 - 10, math.ceil(thds.max() / 10) * 10 + 10)
    bottom.set_ylabel("THD (dBc)")
    frequency_axis(bottom)
    save_figure(figure, sweep, f"|Gm| and THD against frequency, {2e6 * IOUT_PEAK:.0f} uA pp, "
                               f"{RLOAD / 1e3:g} kOhm")

    # readings
    index = {freq: n for n, freq in enumerate(FREQUENCIES)}
    droop = 100 * abs(gm[index[1e6]] / gm[index[1e4]] - 1)
    sweep.readings.append(f"THD {thds[index[1e3]]:.1f} dBc at 1 kHz, {thds[index[1e6]]:.1f} dBc at 1 MHz")
    sweep.readings.append(f"Gm {gm[index[1e3]] * 1e3:.4f} mS at 1 kHz, {gm[index[1e6]] * 1e3:.4f} mS at 1 MHz, "
                          f"change from 10 kHz to 1 MHz {droop:.4f} %")


def sweep_load(sweep, parameters, model_cf):
    amp = IOUT_PEAK / parameters["gm_s"]
    expected = parameters["gm_s"] * amp
    points = [(f"{rload:.0f}ohm", stimulus(amp=amp, rload=rload)) for rload in LOADS]
    results = run_group(sweep, f"{FREQ / 1e3:g} kHz", points, model_cf)
    errors = np.array([100 * (result["iout_peak_a"] / expected - 1) for result in results])
    write_csv(sweep, [f"{FREQ / 1e3:g} kHz, {amp * 1e3:.2f} mV peak; error of the output current fundamental "
                      f"against gm_s times the input, {2e6 * expected:.1f} uA pp",
                      *parameter_notes(parameters, model_cf)],
              ["rload_ohm", "iout_pp_ua", "error_pct", "thd_dbc", "vdiff_peak_v"],
              [(rload, 2e6 * result["iout_peak_a"], error, result["thd_dbc"], result["vdiff_peak_v"])
               for rload, result, error in zip(LOADS, results, errors)])

    # current error against load
    figure, (axis,) = new_figure()
    axis.plot(LOADS, errors, "o-", markersize=3.5, color="tab:blue")
    axis.axhline(0, color="0.3", linewidth=0.8)
    span = max(0.5, 1.2 * float(np.max(np.abs(errors))))
    axis.set_ylim(-span, span)
    plain_log_axis(axis, (200, 300, 500, 700, 1000, 2000, 3000, 5000))
    axis.set_xlabel("Load resistance (Ohm)")
    axis.set_ylabel("Output current error (%)")
    save_figure(figure, sweep, f"Output current error against load, {2e6 * IOUT_PEAK:.0f} uA pp, "
                               f"{FREQ / 1e3:g} kHz")

    worst = int(np.argmax(np.abs(errors)))
    sweep.readings.append(f"worst current error {errors[worst]:+.3f} % at {LOADS[worst]:g} Ohm")
    sweep.readings.append(f"error {errors[0]:+.3f} % at {LOADS[0]:g} Ohm, {errors[-1]:+.3f} % at {LOADS[-1]:g} Ohm")


# Transistor sweep

def sweep_zout(sweep):
    command = signoff_command("zout", CORNERS, 3, ZOUT_RUN)
    say(f"zout: running {' '.join(command)}")
    start = time.monotonic()
    run_signoff(command, WORK / "zout.signoff.log")
    say(f"zout: signoff sim done in {time.monotonic() - start:.0f} s")

    # differential impedance of each corner, 1 A test current
    curves = {}
    for corner in CORNERS:
        raw = ROOT / ZOUT_RUN / "spec" / "zout" / corner / "zout.raw"
        if not raw.exists():
            raise SweepError(f"{relative(raw)} is missing")
        plot = read_raw(raw)
        freq = finite(plot.vector("frequency").real, f"frequency in {relative(raw)}")
        zdiff = plot.vector("v(outp)") - plot.vector("v(outn)")
        finite(np.abs(zdiff), f"Zdiff in {relative(raw)}")
        curves[corner] = (freq, zdiff)
        say(f"zout, {corner}: {len(freq)} points, |Zdiff| {abs(impedance_at(freq, zdiff, 1e3)) / 1e6:.1f} MOhm "
            f"at 1 kHz, {abs(impedance_at(freq, zdiff, 1e6)) / 1e3:.1f} kOhm at 1 MHz")

    rows = []
    for freq in ZOUT_TABLE:
        row = [freq]
        for corner in CORNERS:
            z = impedance_at(*curves[corner], freq)
            row += [abs(z), math.degrees(np.angle(z))]
        rows.append(finite(row, f"Zdiff at {freq:g} Hz"))
    write_csv(sweep, ["Zdiff = v(outp) - v(outn) for a 1 A differential test current, inputs at mid-supply "
                      "through 1 kOhm", "model parameters: none, transistor run"],
              ["freq_hz"] + [f"{corner}_{part}" for corner in CORNERS for part in ("zdiff_ohm", "phase_deg")],
              rows)

    # Zdiff against frequency
    figure, (axis,) = new_figure()
    for corner, color in zip(CORNERS, ("tab:blue", "tab:green", "tab:red")):
        freq, zdiff = curves[corner]
        axis.plot(freq, np.abs(zdiff), color=color, label=corner)
    for freq, limit, row in ZOUT_LIMITS:
        axis.plot([freq], [limit], marker="^", color="black", markersize=7, linestyle="none")
        axis.annotate(f"min {limit / 1e3:g} kOhm ({row})" if limit < 1e6 else f"min {limit / 1e6:g} MOhm ({row})",
                      (freq, limit), textcoords="offset points", xytext=(6, -12), fontsize=8)
    frequency_axis(axis)
    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(EngFormatter(sep=""))
    axis.set_ylabel("|Zdiff| (Ohm)")
    axis.legend(fontsize=8)
    save_figure(figure, sweep, "Differential output impedance against frequency, every cell extracted")

    # readings, worst corner of each limit
    for freq, _, _ in ZOUT_LIMITS:
        values = {corner: abs(impedance_at(*curves[corner], freq)) for corner in CORNERS}
        corner = min(values, key=values.get)
        value = values[corner]
        shown = f"{value / 1e6:.1f} MOhm" if value >= 1e6 else f"{value / 1e3:.1f} kOhm"
        at = f"{freq / 1e6:g} MHz" if freq >= 1e6 else f"{freq / 1e3:g} kHz"
        sweep.readings.append(f"Zdiff at {at} at least {shown} ({corner})")


# Report

def write_report(sweeps, parameters, model_cf, model_status, started, elapsed_s):
    def cell(text):
        return text.replace("\n", " ")

    lines = [
        ".. generated by bench/sweeps.py, do not edit",
        "",
        "Sweeps",
        "======",
        "",
        "The sweeps carry the driver's sign-off rows over amplitude, frequency and load. The THD,",
        "transconductance and load sweeps run the real-number model (model/mallard_drive.sv) in",
        "Icarus Verilog with the parameters that the model bench fits at the typical corner. The model",
        "holds a transconductance with a third-order term and a pure delay, each output's resistance and",
        "capacitance, and hard clipping at the output compliance limit, so its |Gm| and THD do not change",
        "with frequency, while the transistors' |Gm| falls by about 0.2 % up to 1 MHz (row gm_flat). The",
        "output impedance sweep runs the transistors, with every cell extracted, at the three locked corners.",
        "",
        "Running the sweeps",
        "------------------",
        "",
        "You run every sweep with ``make sweeps``, which is not part of CI. The target fits the model at",
        f"tt with ``{' '.join(signoff_command('model', ('tt',), 1, MODEL_RUN))}``, runs the model points",
        f"on at most {WORKERS} Icarus processes, each in its own folder under build/sweeps, and then runs the",
        f"output impedance bench with ``{' '.join(signoff_command('zout', CORNERS, 3, ZOUT_RUN))}``.",
        "Each sweep writes a CSV file and a plot into doc/. A sweep that fails is marked as failed",
        "below, the other sweeps still run, and the target exits with an error at the end.",
        f"The last run started at {started} and took {elapsed_s / 60:.1f} minutes.",
        "",
        "Results",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Sweep",
        "     - Source",
        "     - Status",
        "     - Command",
        "     - Run",
        "     - Readings",
    ]
    for sweep in sweeps:
        status = sweep.status if not sweep.reason else f"{sweep.status}: {sweep.reason}"
        readings = "; ".join(sweep.readings) if sweep.readings else "none"
        lines += [
            f"   * - {sweep.title}" + (f" ({sweep.csv.name})" if sweep.status == "complete" else ""),
            f"     - {sweep.source}",
            f"     - {cell(status)}",
            f"     - ``{sweep.command}``",
            f"     - {sweep.started or 'not run'}",
            f"     - {cell(readings)}",
        ]

    # model parameters
    lines += ["", "Model parameters", "----------------", ""]
    if parameters is None:
        lines += [f"The model bench failed ({cell(model_status)}), so the model sweeps did not run.", ""]
    else:
        written = ", which the model bench wrote in this run" if model_cf == ROOT / MODEL_CF else ""
        units = {"gm_s": "S", "g3_a_per_v3": "A/V3", "delay_s": "s", "rout_ohm": "Ohm", "cout_f": "F", "vcm_v": "V",
                 "vout_min_v": "V", "vout_max_v": "V"}
        lines += [
            f"The model sweeps read {relative(model_cf)}{written}.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Parameter",
            "     - Value",
            "     - Unit",
        ]
        for name, value in parameters.items():
            lines += [f"   * - {name}", f"     - {value:.6g}", f"     - {units[name]}"]
        lines.append("")

    # figures of the sweeps that ran
    shown = [sweep for sweep in sweeps if sweep.status == "complete"]
    if shown:
        lines += ["Plots", "-----", ""]
        for sweep in shown:
            lines += [
                f".. figure:: {sweep.png.name}",
                "",
                f"   {sweep.title}, from the {sweep.source}, run by ``{sweep.command}`` at {sweep.started}.",
                "",
            ]
    (DOC / "sweeps.rst").write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description="model and transistor sweeps")
    parser.add_argument("--model-cf", type=Path,
                        help="take the model parameters from this file and skip the model bench")
    arguments = parser.parse_args()
    invocation = "make sweeps" if os.environ.get("MAKELEVEL") else "python3 bench/sweeps.py"
    if arguments.model_cf:
        invocation += f" --model-cf {arguments.model_cf}"
    started = utc_now()
    clock = time.monotonic()
    WORK.mkdir(parents=True, exist_ok=True)

    sweeps = [
        Sweep("thd_amplitude", "THD against input amplitude", MODEL_SOURCE, invocation),
        Sweep("frequency", "Gm and THD against frequency", MODEL_SOURCE, invocation),
        Sweep("load", "Current error against load", MODEL_SOURCE, invocation),
        Sweep("zout", "Differential output impedance against frequency", ZOUT_SOURCE,
              " ".join(signoff_command("zout", CORNERS, 3, ZOUT_RUN))),
    ]
    for sweep in sweeps:
        sweep.csv.unlink(missing_ok=True)
        sweep.png.unlink(missing_ok=True)

    # typical-corner model parameters
    parameters, model_cf, model_status = None, None, ""
    try:
        if arguments.model_cf:
            model_cf = arguments.model_cf.resolve()
        else:
            command = signoff_command("model", ("tt",), 1, MODEL_RUN)
            say(f"model: running {' '.join(command)}, about 2.5 minutes")
            start = time.monotonic()
            run_signoff(command, WORK / "model.signoff.log")
            say(f"model: signoff sim done in {time.monotonic() - start:.0f} s")
            model_cf = ROOT / MODEL_CF
        parameters = read_parameters(model_cf)
        say("model: " + ", ".join(f"{name} {value:.6g}" for name, value in parameters.items()))
    except (SweepError, OSError, ValueError) as error:
        model_status = str(error)
        say(f"model: failed, {error}")

    # each sweep on its own, so one failure leaves the others running
    actions = {
        "thd_amplitude": lambda sweep: sweep_amplitude(sweep, parameters, model_cf),
        "frequency": lambda sweep: sweep_frequency(sweep, parameters, model_cf),
        "load": lambda sweep: sweep_load(sweep, parameters, model_cf),
        "zout": sweep_zout,
    }
    for sweep in sweeps:
        sweep.started = utc_now()
        try:
            if sweep.source == MODEL_SOURCE and parameters is None:
                raise SweepError(f"no model parameters, {model_status}")
            actions[sweep.name](sweep)
            sweep.status = "complete"
        except (SweepError, MallardError, OSError, ValueError) as error:
            sweep.status, sweep.reason = "failed", str(error)
            sweep.csv.unlink(missing_ok=True)
            sweep.png.unlink(missing_ok=True)
            plt.close("all")
        say(f"{sweep.name}: {sweep.status}" + (f", {sweep.reason}" if sweep.reason else ""))
        for reading in sweep.readings:
            say(f"{sweep.name}: {reading}")

    elapsed = time.monotonic() - clock
    write_report(sweeps, parameters, model_cf, model_status, started, elapsed)
    failed = [sweep.name for sweep in sweeps if sweep.status != "complete"]
    say(f"wrote doc/sweeps.rst; {len(sweeps) - len(failed)} of {len(sweeps)} sweeps complete "
        f"in {elapsed / 60:.1f} minutes")
    if failed or parameters is None:
        say(f"failed: {', '.join(failed) or 'model bench'}")
        sys.exit(1)


if __name__ == "__main__":
    main()
