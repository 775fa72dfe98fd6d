# md_phase through the kit's stock OpenROAD flow

import json
import math
import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

from command_bench import ROOT, Bench

CONFIG = ROOT / "flow" / "md_phase" / "config.mk"
CORES = 2
FLOW_MINUTES = 30
STA_MINUTES = 5

# Any slack beyond this is OpenSTA's stand-in for an unconstrained design.
UNCONSTRAINED_NS = 1e6

# one corner a session, as sign-off loads them
STA_SCRIPT = """\
{libraries}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
puts "clocks = [llength [all_clocks]]"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
"""
STA_FIGURES = ("clocks", "setup_slack_ns", "hold_slack_ns")

bench = Bench("phase_flow")
say, fail = bench.say, bench.fail


class ReportError(Exception):
    pass


def metric(path, key):
    """One number from a metrics JSON file of the flow."""
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ReportError(f"{path} is missing")
    except (OSError, ValueError) as error:
        raise ReportError(f"{path} can't be read: {error}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path} gives {key} as {value!r}, not a number")
    return value


def route_violations(metrics_path, drc_path):
    """Violations left by detailed routing, by its metric and its DRC report."""
    count = metric(metrics_path, "detailedroute__route__drc_errors")
    if count != int(count) or count < 0:
        raise ReportError(f"{metrics_path} gives {count} violations")
    try:
        listed = len(re.findall(r"(?m)^\s*violation type:", Path(drc_path).read_text()))
    except OSError:
        raise ReportError(f"{drc_path} is missing")
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations, but {metrics_path} counts {count}")
    return int(count)


def sta_figures(text):
    """Clock count and worst slacks from the output of STA_SCRIPT."""
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", text))
    values = {}
    for name in STA_FIGURES:
        if name not in found:
            raise ReportError(f"no {name} in the timing output")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ReportError(f"{name} = {found[name]} is not a number")
    if values["clocks"] < 1:
        raise ReportError("the constraints define no clock")
    for name in STA_FIGURES[1:]:
        if not abs(values[name]) < UNCONSTRAINED_NS:
            raise ReportError(f"{name} = {found[name]}, so no path is timed")
    return values


def make_flow(work, targets, log, minutes):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", *targets]
    # The flow is a make of its own: under the project's make test, the inherited job
    # server and output sync left it with no rule for its first floorplan step.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=minutes * 60,
                                  env=environment)
    except subprocess.TimeoutExpired:
        fail(f"make {' '.join(targets)} ran past {minutes} minutes, see {log}")
    if done.returncode != 0:
        fail(f"make {' '.join(targets)} exited with {done.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def flow_settings(work, folder):
    # folders and libraries as the flow resolves them from the configuration
    names = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    text = make_flow(work, [f"print-{name}" for name in names], folder / "settings.log", 2)
    settings = dict(re.findall(r"(?m)^([A-Z_]+): (.*)$", text))
    missing = [name for name in names if not settings.get(name, "").strip()]
    if missing:
        fail(f"the flow did not print {', '.join(missing)}, see {folder / 'settings.log'}")
    return settings


def corner_timing(folder, corner, libraries, results):
    script = folder / f"sta_{corner}.tcl"
    log = folder / f"sta_{corner}.log"
    reads = "\n".join(f"read_liberty {library}" for library in libraries.split())
    script.write_text(STA_SCRIPT.format(libraries=reads, results=results))
    say(f"timing {corner} corner alone: openroad {script.name}")
    try:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(script)],
                              cwd=folder, capture_output=True, text=True, timeout=STA_MINUTES * 60)
    except FileNotFoundError:
        fail("openroad is not installed")
    except subprocess.TimeoutExpired:
        fail(f"openroad on {script.name} ran past {STA_MINUTES} minutes")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"openroad exited with {done.returncode}, see {log}")
    try:
        return sta_figures(done.stdout)
    except ReportError as error:
        fail(f"{error}, see {log}")


def main():
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set, so the stock flow can't be found")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "phase_flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # start from an empty work folder, so that no earlier result is read
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    settings = flow_settings(work, folder)
    results, logs, reports = (Path(settings[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))

    # run the flow through the final report
    say(f"running the stock flow on {CONFIG.relative_to(ROOT)} with {CORES} threads into {work}")
    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    make_flow(work, ["finish"], folder / "flow.log", FLOW_MINUTES)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    say(f"flow done in {time.monotonic() - start:.0f} s, {cpu:.0f} CPU-s")

    # routing and the flow's own timing over both corners
    try:
        violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
        setup_both = metric(logs / "6_report.json", "finish__timing__setup__ws")
        hold_both = metric(logs / "6_report.json", "finish__timing__hold__ws")
    except ReportError as error:
        fail(str(error))
    say(f"flow's worst slack over both corners: setup {setup_both:.4f} ns, hold {hold_both:.4f} ns")

    # each corner on its own
    slow = corner_timing(folder, "slow", settings["SLOW_LIB_FILES"], results)
    fast = corner_timing(folder, "fast", settings["FAST_LIB_FILES"], results)
    say(f"slow: setup {slow['setup_slack_ns']:.4f} ns, hold {slow['hold_slack_ns']:.4f} ns")
    say(f"fast: setup {fast['setup_slack_ns']:.4f} ns, hold {fast['hold_slack_ns']:.4f} ns")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slow['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {fast['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
