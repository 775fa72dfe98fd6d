# Power-down and wake curves

import subprocess
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import EngFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mallard.errors import MallardError  # noqa: E402
from mallard.rawfile import read_raw  # noqa: E402
from sweeps import relative, utc_now  # noqa: E402

CONFIG = "signoff/mallard_drive.toml"
BENCHES = ("powerdown", "wake")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
# The power-down run goes on to 10 ms through pd_end, which only its deck reads, so
# each bench has its own run and folder.
RUNS = {"powerdown": "build/signoff/mode_curves", "wake": "build/signoff/mode_curves.wake"}
COMMANDS = {bench: ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "-j", "3", "--out", run]
            for bench, run in RUNS.items()}
COMMANDS["powerdown"] += ["--at", "pd_end=10.01m"]
FOLDER_SUFFIX = {"powerdown": "_pd_end_10.01m", "wake": ""}
LOG = ROOT / "build" / "mode_curves" / "signoff.log"
PNG = ROOT / "doc" / "mode_curves.png"

# edges of en and windows, as in bench/powerdown.sp and bench/wake.sp
EN_FALLS = 10e-6
PD_JUDGED = 1e-3
PD_END = 10e-3
EN_RISES = 5e-6
FINAL_FROM, FINAL_TO = 40e-6, 45e-6
WAKE_VIEW_US = (4.0, 8.0)


class CurveError(Exception):
    pass


def say(text):
    print(f"mode_curves: {text}", flush=True)


def raw_path(bench, corner):
    return ROOT / RUNS[bench] / "spec" / bench / f"{corner}{FOLDER_SUFFIX[bench]}" / f"{bench}.raw"


def run_signoff(started):
    # signoff prints only when every run is done, so watch the raw files for progress
    LOG.parent.mkdir(parents=True, exist_ok=True)
    waiting = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    start = time.monotonic()
    beat = start
    with open(LOG, "w") as log:
        for bench, command in COMMANDS.items():
            try:
                process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise CurveError("signoff is not on the PATH") from None
            while process.poll() is None:
                time.sleep(2)
                for waited, corner in list(waiting):
                    path = raw_path(waited, corner)
                    if path.exists() and path.stat().st_mtime >= started:
                        waiting.remove((waited, corner))
                        say(f"{waited} {corner}: {path.name} written after {time.monotonic() - start:.0f} s")
                if time.monotonic() - beat >= 60:
                    beat = time.monotonic()
                    say(f"signoff sim still running, {beat - start:.0f} s")
            if process.returncode != 0:
                raise CurveError(f"signoff sim of {bench} exited with {process.returncode}, see {relative(LOG)}")
    say(f"signoff sim done in {time.monotonic() - start:.0f} s, log in {relative(LOG)}")

    # its verdict on the rows of the two benches
    for line in LOG.read_text().splitlines():
        if line.startswith("row "):
            say(line)


def pd_idd_limit():
    with open(ROOT / CONFIG, "rb") as stream:
        config = tomllib.load(stream)
    for row in config.get("spec", []):
        if row.get("name") == "pd_idd" and "max" in row:
            return float(row["max"]) * 1e-6
    raise CurveError(f"{CONFIG} has no pd_idd row with a max")


def load(bench, corner, names, started, span):
    # Refuse a raw file older than this run, because a failed run leaves the last one in place.
    path = raw_path(bench, corner)
    if not path.exists():
        raise CurveError(f"{relative(path)} is missing, see run.log beside it")
    if path.stat().st_mtime < started:
        raise CurveError(f"{relative(path)} is older than this run, see run.log beside it")
    try:
        plot = read_raw(path)
        if plot.names[0].lower() != "time":
            raise CurveError(f"{relative(path)} is not a transient (first vector {plot.names[0]})")
        vectors = {"time": plot.axis, **{name: plot.vector(name) for name in names}}
    except MallardError as error:
        raise CurveError(str(error)) from None

    # the raw must cover every time read from it
    first, last = span
    seconds = vectors["time"]
    if seconds[0] > first or seconds[-1] < last * (1 - 1e-9):
        raise CurveError(f"{relative(path)} spans {seconds[0]:.3g} s to {seconds[-1]:.3g} s, "
                         f"needs {first:.3g} s to {last:.3g} s")
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise CurveError(f"{relative(path)}: {name} is not finite")
    return vectors


def value_at(vectors, name, when):
    seconds = vectors["time"]
    value = float(np.interp(min(when, seconds[-1]), seconds, vectors[name]))
    if not np.isfinite(value):
        raise CurveError(f"{name} at {when:.4g} s is not finite")
    return value


def mean_over(vectors, name, start, stop):
    seconds = vectors["time"]
    inside = (seconds >= start) & (seconds <= stop)
    if np.count_nonzero(inside) < 2:
        raise CurveError(f"fewer than two points of {name} between {start:.3g} s and {stop:.3g} s")
    value = float(np.trapezoid(vectors[name][inside], seconds[inside]) / (seconds[inside][-1] - seconds[inside][0]))
    if not np.isfinite(value):
        raise CurveError(f"mean of {name} from {start:.3g} s to {stop:.3g} s is not finite")
    return value


def plot(powerdown, wake, limit, started_text):
    figure = plt.figure(figsize=(8, 3.5), dpi=100)
    grid = figure.add_gridspec(2, 2)
    pd_axis = figure.add_subplot(grid[:, 0])
    output_axis = figure.add_subplot(grid[0, 1])
    supply_axis = figure.add_subplot(grid[1, 1], sharex=output_axis)
    for axis in (pd_axis, output_axis, supply_axis):
        axis.grid(True, which="major", color="0.85")
        axis.grid(True, which="minor", color="0.93", linewidth=0.5)

    # supply current after en falls
    for corner in CORNERS:
        after = powerdown[corner]["time"] - EN_FALLS
        shown = after >= 5e-9
        pd_axis.plot(after[shown], np.abs(powerdown[corner]["i(vpin)"][shown]), color=COLORS[corner],
                     linewidth=1.2, label=corner)
    pd_axis.axvline(PD_JUDGED, color="0.3", linestyle="--", linewidth=1, label="1 ms, pd_idd judged")
    pd_axis.axhline(limit, color="0.3", linestyle=":", linewidth=1, label=f"pd_idd limit {limit * 1e6:g} uA")
    pd_axis.set_xscale("log")
    pd_axis.set_yscale("log")
    pd_axis.set_xlim(10e-9, PD_END)
    pd_axis.xaxis.set_major_formatter(EngFormatter(unit="s"))
    pd_axis.yaxis.set_major_formatter(EngFormatter(unit="A"))
    pd_axis.set_xlabel("Time after en falls")
    pd_axis.set_ylabel("Supply current, i(vpin)")
    pd_axis.set_title("powerdown: supply current after en falls", fontsize=10)
    pd_axis.legend(fontsize=7, loc="lower left")

    # output and supply current around en rising
    # The supply current is drawn as a magnitude, because i(vdd) is negative while the
    # supply delivers and the off-state current reverses briefly on the edge of en.
    for corner in CORNERS:
        micro = wake[corner]["time"] * 1e6
        shown = (micro >= WAKE_VIEW_US[0]) & (micro <= WAKE_VIEW_US[1])
        output_axis.plot(micro[shown], wake[corner]["i(vsense)"][shown] * 1e6, color=COLORS[corner],
                         linewidth=1.2, label=corner)
        supply_axis.plot(micro[shown], np.abs(wake[corner]["i(vdd)"][shown]), color=COLORS[corner], linewidth=1.2)
    for axis in (output_axis, supply_axis):
        axis.axvline(EN_RISES * 1e6, color="0.3", linestyle=":", linewidth=1)
    output_axis.set_xlim(*WAKE_VIEW_US)
    output_axis.tick_params(labelbottom=False)
    output_axis.set_ylabel("Output, i(vsense) (uA)", fontsize=9)
    output_axis.set_title("wake: en rises at 5 us, +100 mV, 1 kOhm", fontsize=10)
    output_axis.legend(fontsize=7, loc="lower right")
    supply_axis.set_yscale("log")
    supply_axis.yaxis.set_major_formatter(EngFormatter(unit="A"))
    supply_axis.set_ylabel("Supply, |i(vdd)|", fontsize=9)
    supply_axis.set_xlabel("Time (us)")

    figure.text(0.01, 0.01, f"{' and '.join(' '.join(command) for command in COMMANDS.values())}, started {started_text}", fontsize=5.5, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(PNG, dpi=100)
    plt.close(figure)


def main():
    started = time.time()
    started_text = utc_now()
    limit = pd_idd_limit()

    # transient runs at the three corners
    say(f"running {' then '.join(' '.join(command) for command in COMMANDS.values())}, about 5 minutes")
    run_signoff(started)

    # raw files
    powerdown, wake = {}, {}
    for corner in CORNERS:
        powerdown[corner] = load("powerdown", corner, ["i(vpin)"], started, (EN_FALLS, EN_FALLS + PD_END))
        wake[corner] = load("wake", corner, ["i(vsense)", "i(vdd)"], started, (WAKE_VIEW_US[0] * 1e-6, FINAL_TO))
        say(f"read {corner}: powerdown.raw {len(powerdown[corner]['time'])} points, "
            f"wake.raw {len(wake[corner]['time'])} points")

    # figures at each corner
    figures = {}
    for corner in CORNERS:
        figures[corner] = (
            value_at(powerdown[corner], "i(vpin)", EN_FALLS + PD_JUDGED),
            value_at(powerdown[corner], "i(vpin)", EN_FALLS + PD_END),
            mean_over(wake[corner], "i(vsense)", FINAL_FROM, FINAL_TO),
        )

    # plot
    PNG.unlink(missing_ok=True)
    plot(powerdown, wake, limit, started_text)
    say(f"wrote {relative(PNG)}, {PNG.stat().st_size / 1024:.0f} kB")

    # report for the datasheet
    say("supply current i(vpin) 1 ms and 10 ms after en falls, wake output current i(vsense) "
        "averaged from 40 us to 45 us")
    say(f"{'corner':<8} {'idd 1 ms (uA)':>14} {'idd 10 ms (uA)':>15} {'iout final (uA)':>16}")
    for corner, (idd_judged, idd_end, iout_final) in figures.items():
        say(f"{corner:<8} {idd_judged * 1e6:>14.4g} {idd_end * 1e6:>15.4g} {iout_final * 1e6:>16.4g}")
    say(f"run folders {', '.join(f'{run}/spec' for run in RUNS.values())}, signoff sim started {started_text}")


if __name__ == "__main__":
    try:
        main()
    except (CurveError, MallardError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        say(f"failed: {error}")
        sys.exit(1)
