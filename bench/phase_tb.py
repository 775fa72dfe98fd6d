# md_phase logic bench in Icarus

import argparse
import os
import re
import subprocess
from pathlib import Path

from command_bench import ROOT, Bench

SOURCES = ["rtl/md_phase.sv", "model/md_sine.sv", "bench/phase_tb.sv"]
FIGURES = ("failures", "unknown_outputs")

bench = Bench("phase_tb")
say, fail = bench.say, bench.fail


def run(command, folder, log):
    say(" ".join(command))
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        fail(f"{command[0]} is not installed")
    log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"{command[0]} exited with {done.returncode}, see {log.name}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description="Compile and run the md_phase testbench")
    parser.add_argument("--root", type=Path, default=ROOT, help="tree that holds the sources (a copy for a fault)")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "phase_tb")
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str((arguments.root / source).resolve()) for source in SOURCES]
    for source in sources:
        if not Path(source).is_file():
            fail(f"{source} is missing")

    # compile, then run
    with open(folder / "phase_tb.log", "w") as log:
        run(["iverilog", "-g2012", "-o", "phase_tb.vvp", *sources], folder, log)
        output = run(["vvp", "-n", "phase_tb.vvp"], folder, log)

    # The two figures must be the bench's last lines, ahead of Icarus's $finish note.
    lines = [line for line in output.splitlines() if not line.startswith(sources[-1]) and "$finish" not in line]
    values = {}
    for line, name in zip(lines[-2:], FIGURES):
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if match:
            values[name] = int(match.group(1))
    if list(values) != list(FIGURES):
        fail(f"the testbench ended without its figures, see {folder / 'phase_tb.log'}")
    for line in lines:
        if "FAIL" in line:
            say(line.removeprefix("phase_tb: "))
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
