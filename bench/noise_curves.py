# Output noise and supply rejection curves

import math
import subprocess
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import EngFormatter, FuncFormatter, LogLocator, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mallard.errors import MallardError  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402
from sweeps import relative, utc_now  # noqa: E402

CONFIG = "bench/noise.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SAMPLES = 30
POINTS = ((1e3, "1 kHz"), (1e5, "100 kHz"), (1e6, "1 MHz"))
BAND = (100.0, 10e6)
NOISE_RUN = "build/signoff/noise"
SUPPLY_RUN = "build/signoff/noise.supply"
MISMATCH_RUN = "build/signoff/noise.mismatch"
RUNS = (
    ("noise", ["signoff", "sim", CONFIG, "noise", "--corner", ",".join(CORNERS), "-j", "3", "--out", NOISE_RUN]),
    ("supply", ["signoff", "sim", CONFIG, "supply_rejection", "--corner", "tt", "-j", "1", "--out", SUPPLY_RUN]),
    ("mismatch", ["signoff", "sim", CONFIG, "supply_rejection", "--corner", "tt", "--samples", str(SAMPLES),
                  "-j", "3", "--out", MISMATCH_RUN]),
)
LOGS = ROOT / "build" / "noise"
DOC = ROOT / "doc"
NOISE_PNG = DOC / "noise.png"
SUPPLY_PNG = DOC / "supply_rejection.png"
RECORD = DOC / "noise.rst"


class CurveError(Exception):
    pass


def say(text):
    print(f"noise_curves: {text}", flush=True)


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CurveError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def run_signoff(name, command):
    log = LOGS / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    say(f"running {' '.join(command)}")
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CurveError("signoff is not on the PATH") from None
    if done.returncode != 0:
        raise CurveError(f"{' '.join(command[:4])} exited with {done.returncode}, see {relative(log)}")
    say(f"{name} done in {time.monotonic() - start:.0f} s, log in {relative(log)}")


def load(path, started, names):
    # Refuse a raw file older than this run, because a failed run leaves the last one in place.
    if not path.exists():
        raise CurveError(f"{relative(path)} is missing, see run.log beside it")
    if path.stat().st_mtime < started:
        raise CurveError(f"{relative(path)} is older than this run, see run.log beside it")
    plot = read_raw(path)
    if plot.names[0].lower() != "frequency":
        raise CurveError(f"{relative(path)} is not against frequency (first vector {plot.names[0]})")
    frequency = plot.axis
    low, high = BAND
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise CurveError(f"{relative(path)} spans {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                         f"needs {low:g} Hz to {high:g} Hz")
    return frequency, {name: plot.vector(name) for name in names}


def at(frequency, values, hertz):
    # interpolate on log axes, the curves being smooth there
    magnitude = np.abs(values)
    if np.any(magnitude <= 0):
        raise CurveError("a curve touches zero, so it can't be read on log axes")
    return float(np.exp(np.interp(np.log(hertz), np.log(frequency), np.log(magnitude))))


def supply_curves(path, started):
    frequency, vectors = load(path, started, ["i(vsense)", "v(outp)", "v(outn)"])
    common = (vectors["v(outp)"] + vectors["v(outn)"]) / 2
    return frequency, {
        "dm": np.abs(vectors["i(vsense)"]) * 1e9,
        "cm": np.abs(common) * 1e3,
        "cm_dev": np.abs(common - 0.5) * 1e3,
    }


def plot_noise(noise, started_text):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, density = noise[corner]
        axis.loglog(frequency, density * 1e12, color=COLORS[corner], linewidth=1.3, label=corner)
    axis.grid(True, which="major", color="0.85")
    axis.grid(True, which="minor", color="0.93", linewidth=0.5)
    axis.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axis.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlim(*BAND)
    axis.set_xlabel("Frequency")
    axis.set_ylabel("Output current noise (pA/rtHz)")
    axis.set_title("Differential output current noise, 1 kOhm load", fontsize=10)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, f"{' '.join(RUNS[0][1])}, started {started_text}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(NOISE_PNG, dpi=100)
    plt.close(figure)


def plot_supply(nominal, samples, started_text):
    panels = (("dm", "Differential current (nA/V)", True),
              ("cm", "Output common mode (mV/V)", False),
              ("cm_dev", "Common mode less VDD/2 (mV/V)", True))
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), dpi=100)
    frequency, curves = nominal
    for axis, (key, label, logarithmic) in zip(axes, panels):
        stack = np.array([sample[1][key] for sample in samples])
        sample_frequency = samples[0][0]
        for row in stack:
            axis.plot(sample_frequency, row, color="tab:orange", linewidth=0.4, alpha=0.5)
        axis.fill_between(sample_frequency, stack.min(axis=0), stack.max(axis=0), color="tab:orange", alpha=0.15,
                          label=f"{SAMPLES} mismatch samples")
        axis.plot(frequency, curves[key], color="tab:blue", linewidth=1.4, label="no mismatch")
        axis.set_xscale("log")
        if logarithmic:
            axis.set_yscale("log")
        axis.set_xlim(*BAND)
        axis.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
        axis.grid(True, which="major", color="0.85")
        axis.grid(True, which="minor", color="0.93", linewidth=0.5)
        axis.set_xlabel("Frequency", fontsize=9)
        axis.set_title(label, fontsize=9)
        axis.tick_params(labelsize=7)
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle("Per volt of ripple on vdd, tt, 1 kOhm load", fontsize=10)
    figure.text(0.01, 0.01, f"{' '.join(RUNS[1][1])} and the same with --samples {SAMPLES}, "
                f"started {started_text}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(SUPPLY_PNG, dpi=100)
    plt.close(figure)


def significant(value, digits=3):
    # fixed point with the given significant digits, for the tables
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def write_record(figures, run):
    noise_rows = [[corner, *(f"{value:.1f}" for value in figures["noise"][corner][:3]),
                   f"{figures['noise'][corner][3]:.1f}"] for corner in CORNERS]
    supply_rows = []
    for key, what, unit in (("dm", "Differential current", "nA/V"), ("cm", "Output common mode", "mV/V"),
                            ("cm_dev", "Common mode less VDD/2", "mV/V")):
        for (hertz, label), nominal, spread in zip(POINTS, figures["supply"][key], figures["mismatch"][key]):
            supply_rows.append([f"{what}, {label}", unit, *(significant(value) for value in (nominal, *spread))])
    commands = "\n".join(f"   {' '.join(command)}" for _, command in RUNS)
    text = f""".. generated by bench/noise_curves.py, do not edit

Output noise and supply rejection
=================================

The driver turns its input voltage into an output current, so its noise is given as the
differential output current noise density into the load, and its supply rejection as the
differential output current and the output common mode per volt of ripple on vdd. The
curves come from ngspice on the transistors of the drawn macro, extracted flat with
capacitance only, every cell and every wire between them.

Both benches hold the inputs at mid-supply through 1 kOhm source resistances, load the
outputs with 1 kOhm differential and run trim code 4 with en at vdd, as the driver's
other benches do. The noise of the source resistances is part of the output noise. The
20 uA reference comes from an ideal current source, which adds no noise and passes no
ripple.

Output noise
------------

.noise wants a voltage output, so the load current is sensed by a 0 V source in series
with the load and a current-controlled voltage source of 1 Ohm turns it into a voltage.
Its output noise in V/rtHz reads directly as A/rtHz. The figure below gives the density
from 100 Hz to 10 MHz at the three locked corners. Where a curve falls with frequency,
flicker noise dominates.

.. image:: noise.png

{table(["Corner", "1 kHz (pA/rtHz)", "100 kHz (pA/rtHz)", "1 MHz (pA/rtHz)", "100 Hz to 10 MHz (nA rms)"],
       noise_rows)}

The kit's rppd and rhigh show their thermal noise in .noise: the pytest case
test_resistor_noise (``make pytest``) compares the output noise of one rppd and one rhigh
of 20 um by 0.5 um with 4kTR of their resistance at 1 kHz and 1 MHz and needs them
within 1 %.

Supply rejection
----------------

An AC source of 1 V on vdd drives the supply, and the trim and enable pins follow it
through their ties. The common-mode reference is a tap of an rhigh string across the
supply, so the output common mode follows about half the ripple by design. The third
panel gives its departure from exactly half. The differential current comes only from
asymmetry: the extracted wiring of the macro without mismatch, and the device mismatch
of {SAMPLES} samples with signoff's fixed seeds. The figure draws each sample and their
spread around the curve without mismatch.

.. image:: supply_rejection.png

{table(["Figure", "Unit", "No mismatch", f"Mean of {SAMPLES}", "Sigma", f"Largest of {SAMPLES}"], supply_rows)}

The sample statistics are taken over the magnitudes.

Running it
----------

You run the benches and redraw the curves with ``make noise``, which is not part of
CI. It runs these commands one after another on at most 3 cores, reads the raw files
that they leave in their run folders, and writes the two pictures and this record::

{commands}

The last run started at {run['started']} on commit {run['commit']}{run['dirty']} and took
{run['minutes']:.1f} minutes.
"""
    RECORD.write_text(text)


def main():
    started = time.time()
    started_text = utc_now()
    commit = git("rev-parse", "--short", "HEAD")
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line[3:].startswith("doc/")]
    dirty = " with uncommitted changes" if changed else ""
    say(f"started {started_text} on commit {commit}{dirty}")

    # simulations
    for name, command in RUNS:
        run_signoff(name, command)

    # noise at each corner
    noise = {}
    figures = {"noise": {}, "supply": {}, "mismatch": {}}
    for corner in CORNERS:
        frequency, vectors = load(ROOT / NOISE_RUN / "spec" / "noise" / corner / "noise.raw", started,
                                  ["onoise_spectrum"])
        density = vectors["onoise_spectrum"]
        if np.any(density <= 0):
            raise CurveError(f"noise at {corner} is not positive everywhere")
        noise[corner] = (frequency, density)
        inside = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
        total = float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))
        figures["noise"][corner] = [at(frequency, density, hertz) * 1e12 for hertz, _ in POINTS] + [total * 1e9]
        say(f"read noise at {corner}, {len(frequency)} points")

    # supply rejection, without and with mismatch
    nominal = supply_curves(ROOT / SUPPLY_RUN / "spec" / "supply_rejection" / "tt" / "supply_rejection.raw", started)
    samples = []
    for number in range(1, SAMPLES + 1):
        path = ROOT / MISMATCH_RUN / "spec" / "supply_rejection" / f"tt_sample_{number}" / "supply_rejection.raw"
        samples.append(supply_curves(path, started))
    say(f"read supply rejection without mismatch and {len(samples)} samples")
    for key in ("dm", "cm", "cm_dev"):
        figures["supply"][key] = [at(nominal[0], nominal[1][key], hertz) for hertz, _ in POINTS]
        spread = []
        for hertz, _ in POINTS:
            values = np.array([at(frequency, curves[key], hertz) for frequency, curves in samples])
            spread.append((float(values.mean()), float(values.std(ddof=1)), float(values.max())))
        figures["mismatch"][key] = spread

    # pictures and record
    plot_noise(noise, started_text)
    plot_supply(nominal, samples, started_text)
    for path in (NOISE_PNG, SUPPLY_PNG):
        say(f"wrote {relative(path)}, {path.stat().st_size / 1024:.0f} kB")
    run = {"started": started_text, "commit": commit, "dirty": dirty, "minutes": (time.time() - started) / 60}
    write_record(figures, run)
    say(f"wrote {relative(RECORD)}")

    # figures
    say("output current noise (pA/rtHz) at 1 kHz, 100 kHz, 1 MHz, and over 100 Hz to 10 MHz (nA rms)")
    for corner in CORNERS:
        values = figures["noise"][corner]
        say(f"  {corner:<8} {values[0]:8.1f} {values[1]:8.1f} {values[2]:8.1f} {values[3]:8.1f}")
    say(f"supply rejection at tt at 1 kHz, 100 kHz, 1 MHz: no mismatch, then mean and largest of {SAMPLES}")
    for key, unit in (("dm", "nA/V"), ("cm", "mV/V"), ("cm_dev", "mV/V")):
        nominal_text = ", ".join(f"{value:.4g}" for value in figures["supply"][key])
        spread_text = ", ".join(f"{mean:.4g}/{largest:.4g}" for mean, _, largest in figures["mismatch"][key])
        say(f"  {key:<7} {unit}: {nominal_text}; samples {spread_text}")


if __name__ == "__main__":
    try:
        main()
    except (CurveError, MallardError, OSError, ValueError) as error:
        say(f"failed: {error}")
        sys.exit(1)
