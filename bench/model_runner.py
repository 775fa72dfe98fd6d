# Icarus runs of the model's sine runner

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNNER = "mallard_drive_run"
SOURCES = [ROOT / "model" / "mallard_drive.sv", ROOT / "model" / "mallard_drive_run.sv"]


class IcarusError(Exception):
    pass


def overrides(values, runner=RUNNER):
    # A plus sign ends an Icarus command-file argument, so a positive exponent is written without it.
    return [f"+parameter+{runner}.{name}={value:.9g}".replace("e+", "e") for name, value in values.items()]


def run_sine(folder, stimulus, runner=RUNNER, sources=SOURCES, plusargs=()):
    """Compile and run a sine runner in folder, whose model.cf holds the parameters."""
    if not (folder / "model.cf").exists():
        raise IcarusError(f"{folder / 'model.cf'} is missing")
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise IcarusError(f"model sources missing: {', '.join(missing)}")
    (folder / "stimulus.cf").write_text("\n".join(overrides(stimulus, runner)) + "\n")
    commands = [
        ["iverilog", "-g2012", "-s", runner, "-o", "model.vvp", "-c", "model.cf", "-c", "stimulus.cf",
         *map(str, sources)],
        ["vvp", "-n", "model.vvp", "+out=model.txt", *plusargs],
    ]
    log = folder / "icarus.log"
    with open(log, "w") as stream:
        for command in commands:
            try:
                done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
            except FileNotFoundError:
                raise IcarusError(f"{command[0]} is not installed") from None
            if done.returncode != 0:
                raise IcarusError(f"{command[0]} exited with {done.returncode}, see {log}")

    # check the record: one line a step over the measured periods, every value finite
    output = folder / "model.txt"
    if not output.exists():
        raise IcarusError(f"{output} is missing")
    samples = np.loadtxt(output, comments="#", ndmin=2)
    rows = stimulus["periods"] * stimulus["samples_per_period"] + 1
    if samples.shape != (rows, 5):
        raise IcarusError(f"{output} holds {samples.shape[0]} rows of {samples.shape[1]} columns, "
                          f"{rows} rows of 5 expected")
    if not np.all(np.isfinite(samples)):
        raise IcarusError(f"{output} holds a value that is not finite")
    return samples
